# Duty sensor read before its filter had settled

The sensor flags were wrong by about 3% of duty in the first testbench runs. The clock source started with one input high, so the operating point left the sensor filters at one end and they had not settled when the flags were read 50 ns later. The testbench now holds both inputs at the mid level until 1 ns, so the filters start from the 50% state. Averages must also be taken over a whole number of clock periods, because a partial period biases the mean of a square wave by several millivolts. With the tap of the sensor loads at 0.782 of the swing, duty_hi asserts between 55% and 58% and duty_lo between 42% and 45% at all three corners.
