#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/settling_post.py  settling error against the long holds
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbos import measure, record, rawfile  # noqa: E402

STEPS = ("0.1 to 1.7 V", "1.7 to 0.1 V", "0.1 to 1.1 V")


def main():
    traces = rawfile.read(record.run_folder() / "settling.raw",
                          ["v(clk_source)", "v(xdut.xfront.phi2)", "v(outp)", "v(outn)"])
    time = traces["time"]
    level = record.supply() / 2
    windows = measure.hold_windows(time, traces["v(xdut.xfront.phi2)"], traces["v(clk_source)"],
                                   record.PERIOD, level)
    held = traces["v(outp)"] - traces["v(outn)"]
    results = measure.settling_errors(time, held, windows, record.PERIOD)
    if len(results) != len(STEPS):
        raise measure.MeasurementError(f"{len(results)} long holds, {len(STEPS)} expected")
    for step, (error, memory) in zip(STEPS, results):
        print(f"step {step}: error {error * 1e3:+.4f} mV, memory {memory * 1e3:+.4f} mV")
    print(f"error_mv = {max(abs(error) for error, _ in results) * 1e3:.4f}")
    print(f"memory_mv = {max(abs(memory) for _, memory in results) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
