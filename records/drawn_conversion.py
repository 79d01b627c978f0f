#!/usr/bin/python3
"""The conversion bench on the whole macro with both channels taken from the drawn channel's extraction."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import conversion  # noqa: E402
import drift  # noqa: E402
import tdcrun  # noqa: E402


def main():
    corner = tdcrun.Conditions()
    if not drift.extracted(corner):
        raise tdcrun.RunError(f"{corner.netlist} holds no drawn tdc_channel")
    if os.environ.get("SIGNOFF_SEED"):
        raise tdcrun.RunError("the record merges the channel's fingers, which a mismatch sample must keep apart")

    # parallel fingers merged, as the drift bench runs the drawn channel
    merged = Path(corner.folder) / "channel_merged.spice"
    merged.write_text(drift.merge_fingers(corner.netlist.read_text()) + "\n" + "\n".join(drift.EMPTY_WIRING) + "\n")
    os.environ["SIGNOFF_NETLIST"] = str(merged)

    # The whole-macro testbench with its includes by full path, the start channel's ladder node
    # under its extracted name, and reltol 2e-4 as in the drift bench. At 1e-3 the solver took
    # charge from each held C1 at every evaluation, and the two-period counts at codes 27, 28
    # and 29 read 121, 119 and 120, which no K and theta meet.
    bench = tdcrun.WHOLE_BENCH.read_text()
    for old, new in ((".include ../circuits/tdc_core.spice", f'.include "{ROOT}/circuits/tdc_core.spice"'),
                     (".include core_wiring.sp", f'.include "{ROOT}/benches/core_wiring.sp"'),
                     ("xcore.xstart.xrs.n5", "xcore.xstart.xrs_n5"),
                     (".tran 5n {tstop}", ".option reltol=2e-4\n.tran 5n {tstop}")):
        if old not in bench:
            raise tdcrun.RunError(f"{tdcrun.WHOLE_BENCH} has no {old}")
        bench = bench.replace(old, new)
    copy = Path(corner.folder) / "whole_tb.sp"
    copy.write_text(bench)
    tdcrun.WHOLE_BENCH = copy

    conversion.main()


if __name__ == "__main__":
    tdcrun.run_bench("conversion", main)
