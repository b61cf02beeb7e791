# Reset at time zero in Icarus

The first run of the reset bench reported 22 unknown outputs while rst_n was held low. The bench gave rst_n and clk_ok their low values in their declarations, so Icarus never saw a falling edge on rst_n, on the derived clear of the clock-loss synchroniser or on the reset pipes, and no asynchronous reset took effect. Silicon resets on the level, so this was a fault of the bench. The bench now starts every input unknown, as at power-up, and drives it once the design's processes are waiting at time zero. It then reports no unknown output from the first sample, and a copy of the RTL whose STATUS.lol flop has no reset gives 2.
