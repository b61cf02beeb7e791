# Behavioural boundary detector switched early

The first behavioural qbd latched hi through a tanh comparator 1 mV wide, with its threshold pulled from ln(399) VT to ln(199) VT by its own output. The feedback loop gain passed 1 while the input was still 1.8 mV short of the threshold, so hi was asserted 1.8 mV early and released 1.8 mV late. Narrowing the comparator to 0.1 mV brought both edges within 0.2 mV of ln(399) VT and ln(199) VT.
