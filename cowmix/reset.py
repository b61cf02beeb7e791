"""Reset bench: the logic top in Icarus, reset held with no clock edge, then released."""

from cowmix import measure, rtl, spice

BENCH = spice.ROOT / "benches" / "reset.sv"
DONE = "reset bench: "


def count_unknown(log: str) -> int:
    if "$finish called" not in log or f"{DONE}reset again" not in log:
        raise measure.MeasureError("the reset bench did not run to its end")
    return rtl.figure(log, "unknown_outputs")


def run() -> dict[str, float]:
    folder = spice.run_folder("reset")
    compiled = rtl.compile_top("reset_bench", [BENCH], folder)
    log = rtl.execute([rtl.tool("vvp"), "-n", compiled], folder, "vvp.log")
    for line in log.splitlines():
        if line.startswith(("reset bench", "unknown ", "reset value")):
            print(line, flush=True)
    return {"unknown_outputs": float(count_unknown(log)), "reset_value_errors": float(rtl.figure(log, "reset_value_errors"))}
