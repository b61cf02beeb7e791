# cp: hold reaches the pump several bus cycles late

The model's pump deck runs cp in tracking and raises hold for 16 bus cycles. At every corner the pump stops about 2.5 ns after hold rises (6 bus cycles at 2.4 GHz, 3 ns at ss_hot) and starts again 3.75 ns after it falls at 2.4 GHz (9 bus cycles), or 4.4 to 5 ns at 1.6 GHz (bench `model`, commit 4ea8b8a, schematic). A change of direction with hold low reaches vc within about one bus cycle. The delay is a third of a logic cycle, so it adds little to the 4-cycle swap hold, but after a swap the pump keeps going for 6 bus cycles with the new polarity before it stops. The model applies both delays.
