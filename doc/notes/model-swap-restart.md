# Model: the pump restarts slowly after a swap

The pump deck used to time hold in tracking, with a 16-cycle hold and pol fixed, and read 6 cycles to stop and 9 to restart at tt and 2.4 GHz. The loop never holds the pump that way. At a swap the logic raises hold and toggles pol at the same edge, holds the pump for its swap hold (4 logic cycles, 128 bus cycles, with the logic in the tree), and releases it in turbo, so that the pump restarts the other way. The deck now does exactly that, with vc free and moving up in turbo from -60 mV when hold rises.

Moves of vc in each bus cycle around the swap (tt, bench `model` on commit b3139f7, schematic, mV; the pump deck is the same on commit 1bdcb7d):

| Clock | Turbo step | After hold rises | After hold falls, every third cycle |
|---|---|---|---|
| 2.4 GHz | 2.30 | 2.34, 2.21, 2.19, 2.05, 1.76, 1.25, 0.46, -0.13 | 0.03, 0.02, 0.00, -0.39, -0.92, -1.38, -1.73, -1.95, -2.07, -2.14, -2.18, -2.20 |
| 1.6 GHz | 3.45 | 3.44, 3.28, 2.96, 2.08, 0.43, -0.42, -0.33, -0.17 | 0.03, 0.02, -0.63, -1.80, -2.63, -3.05, -3.22, -3.29, -3.32, -3.33 |

The pump goes on in its old sense until hold stops it, about 2.5 ns after hold rises. pol therefore reaches the pump no sooner than hold, and the model now delays pol by the same engage time. After hold falls the pump stays still for about 8 cycles at 2.4 GHz and then takes some 20 more to reach its full step, while the common mode of vc jumps by 50 mV and settles back. A first cycle that moves half a step (the earlier rule) does not describe that ramp. The deck therefore runs 48 cycles after the release and gives the delay after which a full turbo step would have moved vc as far, which is 16.0 bus cycles (6.7 ns) at 2.4 GHz and 11.1 bus cycles (6.9 ns) at 1.6 GHz at tt, 18.8 and 13.4 cycles at ss_hot and 14.3 and 9.8 cycles at ff_cold (bench `model` on commit 1bdcb7d).

The transistor loop's step run showed the pump restarting 12 to 15 bus cycles later than the model after a swap (model-step-error), which this closes in the model. Each swap costs the loop about 7 ns more than the 3.75 ns that the model had before, which counts against the lock budget's 3 logic cycles a swap. The slow restart is a property of cp, not of the deck. A faster release in cp would shorten every swap, and cp is not changed here.
