"""Bench entry points that signoff runs."""

import os
import sys

from cowmix import clockpath, headroom, logic, loop, measure, modelbench, quadrant, reset, spice

BENCHES = {
    "loop": loop.run,
    "headroom": headroom.run,
    "model": modelbench.run,
    "logic": logic.run,
    "reset": reset.run,
    "quadrant": quadrant.run,
    "window": quadrant.window_run,
    "clockpath": clockpath.run,
}

NICE_BESIDE_LOOP = 10


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m cowmix.entry {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2

    # Yield the cores to the loop decks, which set the length of a signoff run
    if argv[0] != "loop":
        os.nice(NICE_BESIDE_LOOP)
    try:
        figures = BENCHES[argv[0]]()
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
