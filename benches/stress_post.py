#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/stress_post.py  worst device voltages over the stress cases
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from urbos import rawfile, record, stress  # noqa: E402

LIMIT_V = 1.98
SHOWN = 8

# The DC and sine cases are judged after the output common mode has settled
# from the operating point (see the deck); the output_common_mode row's limit
# says when it has.
SETTLED_CM_V = 0.030
SETTLED_CASES = ("dc", "sine")

# nfet_g5v0d10v5 and pfet_g5v0d10v5 ratings, as their names give them
GATE_5V_RATING = 5.0
DRAIN_5V_RATING = 10.5


def where(peak):
    return (f"{peak.pair} of {peak.device} ({peak.model.removeprefix('sky130_fd_pr__')}), "
            f"{peak.case} case, {peak.time * 1e9:.2f} ns")


def settled_cm(folder, raw_name, case):
    """Largest output CM distance from vcm at the ends of hold in the record."""
    traces = rawfile.read(folder / raw_name, ["v(outp)", "v(outn)", "v(vcm)", "v(clk)", "v(vdd)"])
    time = traces["time"]
    high = traces["v(clk)"] > traces["v(vdd)"] / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    ends = [np.searchsorted(time, time[index] - 0.5e-9) for index in rising]
    ends = [index for index in ends if index > 0]
    if not ends:
        raise stress.StressError(f"{raw_name}: no end of hold in the judged record")
    cm = (traces["v(outp)"] + traces["v(outn)"]) / 2 - traces["v(vcm)"]
    worst = float(np.max(np.abs(cm[ends])))
    print(f"{case}_settled_cm_mv = {worst * 1e3:.2f}")
    if worst > SETTLED_CM_V:
        raise stress.StressError(
            f"{raw_name}: the output common mode is {worst * 1e3:.1f} mV from vcm at an end "
            f"of hold in the judged record, more than {SETTLED_CM_V * 1e3:.0f} mV: the case "
            f"has not settled from its operating point")
    return worst


def main():
    folder = record.run_folder()
    deck = Path(sys.argv[1]) if len(sys.argv) > 1 else folder / "run.sp"
    subcircuits, top = stress.read_deck(deck, ROOT)
    devices, substrate = stress.flatten(subcircuits, top)
    nets = {net for device in devices
            for net in (device.drain, device.gate, device.source, device.body)}
    nets = sorted((nets | {substrate}) - {"0"})
    has_high_voltage = any(device.rating == stress.HIGH_VOLTAGE for device in devices)

    # worst over the cases
    low = high_gate = high_drain = junction = None
    per_device = {}
    for raw_name, stop in stress.cases(deck):
        traces = rawfile.read(folder / raw_name, [f"v({net})" for net in nets])
        if traces["time"][-1] < stop * (1 - 1e-6):
            raise stress.StressError(f"{raw_name} ends at {traces['time'][-1]:.4g} s, "
                                     f"before the {stop:.4g} s of its tran")
        case = Path(raw_name).stem.removeprefix("stress_")
        if case in SETTLED_CASES:
            settled_cm(folder, raw_name, case)
        peaks = stress.device_peaks(devices, traces, case, stress.LOW_VOLTAGE)
        for path, peak in peaks.items():
            per_device[path] = stress.larger(per_device.get(path), peak)
        peak = max(peaks.values(), key=lambda item: item.value)
        print(f"{case}_worst_v = {peak.value:.4f}")
        low = stress.larger(low, peak)
        if has_high_voltage:
            high_gate = stress.larger(high_gate, stress.worst(
                devices, traces, case, stress.HIGH_VOLTAGE, ("vgs", "vgd", "vgb")))
            high_drain = stress.larger(high_drain, stress.worst(
                devices, traces, case, stress.HIGH_VOLTAGE, ("vds",)))
        forward = stress.worst_forward(devices, traces, case, substrate)
        print(f"{case}_forward_bias_v = {forward.value:.4f}")
        junction = stress.larger(junction, forward)

    # figures
    print(f"worst_v = {low.value:.4f}")
    print(f"worst_v is {where(low)}")
    over = sorted((peak for peak in per_device.values() if peak.value > LIMIT_V),
                  key=lambda peak: -peak.value)
    for peak in over[:SHOWN]:
        print(f"over {LIMIT_V} V, {peak.value:.3f} V at {where(peak)}")
    if len(over) > SHOWN:
        print(f"over {LIMIT_V} V, {len(over) - SHOWN} more devices")
    if has_high_voltage:
        print(f"hv_gate_v = {high_gate.value:.4f}")
        print(f"hv_gate_v is {where(high_gate)}, rated {GATE_5V_RATING} V")
        print(f"hv_drain_v = {high_drain.value:.4f}")
        print(f"hv_drain_v is {where(high_drain)}, rated {DRAIN_5V_RATING} V")
    else:
        print("the IP holds no nfet_g5v0d10v5 or pfet_g5v0d10v5")
    print(f"forward_bias_v = {junction.value:.4f}")
    print(f"forward_bias_v is at {junction.device} ({junction.model.removeprefix('sky130_fd_pr__')}), "
          f"{junction.case} case, {junction.time * 1e9:.2f} ns")
    print(f"devices_checked = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
