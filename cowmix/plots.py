"""Plots for the documentation."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cowmix import loop, measure, spice  # noqa: E402


def lock_transient(table_path: str, image_path: str, title: str) -> None:
    """vc, output skew, lock, gear and quadrant against time from a loop run's table."""
    table = spice.read_table(table_path)
    period = 1.0 / loop.FREQUENCY
    time = table["time"]
    out = measure.edges(time, table["v(ckout_p)"], table["v(ckout_n)"], +1)
    ref = measure.edges(time, table["v(ckref_p)"], table["v(ckref_n)"], +1)
    skew = measure.skew(out, ref, period)

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    axes[0].plot(time * 1e9, (table["v(vc_p)"] - table["v(vc_n)"]) * 1e3, linewidth=0.8)
    axes[0].set_ylabel("vc (mV)")
    axes[1].plot(out * 1e9, skew * 1e12, ".", markersize=1)
    axes[1].set_ylabel("ckout - ckref (ps)")
    axes[1].set_ylim(-period * 0.6e12, period * 0.6e12)
    for name, offset in (("v(lock)", 0.0), ("v(turbo)", 1.5), ("v(hold)", 3.0), ("v(sel_i)", 4.5), ("v(sel_q)", 6.0)):
        axes[2].plot(time * 1e9, table[name] / max(table[name].max(), 0.5) + offset, linewidth=0.8, label=name[2:-1])
    axes[2].set_yticks([0.5, 2.0, 3.5, 5.0, 6.5], ["lock", "turbo", "hold", "sel_i", "sel_q"])
    axes[2].set_xlabel("time (ns)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(image_path, dpi=90)
    print(f"wrote {image_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 -m cowmix.plots TABLE IMAGE TITLE", file=sys.stderr)
        sys.exit(2)
    lock_transient(*sys.argv[1:])
