# Behavioural pump could not be preset

The first behavioural cp and dcccp integrated on an internal state node and drove vc_p and vc_n from it through a tanh clamp. With a static up input, the operating point charged that node to its anti-windup limit, so every run started with vc at the end of its range, and an `.ic` on vc_p and vc_n was undone as soon as the transient began. Both views now integrate on their output nodes, 1 pF a side, with the clamp applied as an outward charging current that falls off as the square of the excursion. An `.ic` on the outputs now presets them, as it does for the transistor cells.
