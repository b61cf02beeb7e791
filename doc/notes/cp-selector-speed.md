# cp: hold leaked in turbo

With 5 uA shifters and loads up to 150 kohm, the hold and turbo lines took about 20 ns to settle on the selector gates, and hold in turbo still pumped at 2.4 V/us. The two shifters now run at 20 uA with loads of 15 to 37.5 kohm, and the hold line sits 0.45 V above the selector reference when asserted. The turbo-gear leak in hold fell to 17 mV/us at tt.
