# cp: the pump starts about 30 ns after hold falls

In the model's pump deck at tt and 2.4 GHz, hold fell at bus cycle 8 with up held high in tracking, and vc began to move only near cycle 20, about 12 bus cycles (30 ns) later. A change of direction with hold low reaches vc within about one bus cycle. The swap hold of the logic is 4 logic cycles, so this delay adds about 2 logic cycles at 2.4 GHz to every swap and to the start after reset. The model's pump deck now measures the delays of hold in both directions, and the model applies them.
