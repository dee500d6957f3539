#!/usr/bin/env python3
"""Figures of the whole-circuit and trim transients"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, spice  # noqa: E402

CYCLES_200 = 10
CYCLES_900 = 45
FIGURES = ("rin", "gain", "power", "diff", "mode")


def window(time, signal, end):
    """The record up to a time, so that a phasor takes its last whole periods before that time."""
    keep = time <= end * (1 + 1e-9)
    if keep.sum() < 8:
        raise measure.MeasurementError(f"the record holds no samples before {end * 1e6:.3f} us")
    return time[keep], signal[keep]


def input_resistance(time, source, port, end):
    voltage = measure.phasor(*window(time, port, end), 200e6, CYCLES_200)
    current = measure.phasor(*window(time, (source - port) / 50, end), 200e6, CYCLES_200)
    return (voltage / current).real


def gain_900(time, output, source, end):
    """Voltage gain (dB) at 900 MHz from the available source voltage, half the source's EMF."""
    return float(measure.db20(2 * measure.phasor(*window(time, output, end), 900e6, CYCLES_900)
                              / measure.phasor(*window(time, source, end), 900e6, CYCLES_900)))


def mode_changes(log, vdd):
    """Code bits that moved and CAL_DONE drops while DIFF fell and rose after calibration."""
    moved = sum(spice.printed(log, f"code{bit}_high") - spice.printed(log, f"code{bit}_low") > vdd / 2
                for bit in range(bench.CODE_BITS))
    return {"code_changes": int(moved), "cal_done_drops": int(spice.printed(log, "cal_done_low") < vdd / 2)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--se-end", type=float, help="end of the single-ended window in seconds (default: end of record)")
    parser.add_argument("--diff-end", type=float, help="end of the DIFF high window in seconds")
    parser.add_argument("figures", nargs="*", default=["rin"], choices=FIGURES)
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        if {"diff", "mode"} & set(arguments.figures) and arguments.diff_end is None:
            raise measure.MeasurementError("differential figures need --diff-end")
        log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
        if not log:
            raise spice.SimulationError(f"{folder / 'run.log'}: missing or empty")
        plot = spice.read_raw(folder / "tones.raw")[0]
        time = spice.vector(plot, "time")
        source, port = spice.vector(plot, "v(src1)"), spice.vector(plot, "v(p1)")
        se_end = time[-1] if arguments.se_end is None else arguments.se_end

        # Take the single-ended figures, then those of DIFF high
        figures = {"rin_ohm": input_resistance(time, source, port, se_end), "code": bench.code_from_log(log, vdd)}
        if "gain" in arguments.figures:
            figures["gain_db"] = gain_900(time, spice.vector(plot, "v(p2)"), source, se_end)
        if "power" in arguments.figures:
            figures["power_mw"] = -spice.printed(log, "supply_a") * vdd * 1e3
        if "diff" in arguments.figures:
            difference = spice.vector(plot, "v(outp)") - spice.vector(plot, "v(outn)")
            figures["rin_diff_ohm"] = input_resistance(time, source, port, arguments.diff_end)
            figures["diff_gain_db"] = gain_900(time, difference, source, arguments.diff_end)
            figures["power_diff_mw"] = -spice.printed(log, "supply_diff_a") * vdd * 1e3
        if "mode" in arguments.figures:
            figures |= mode_changes(log, vdd)
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, (float, np.floating)) else f"{name} = {value}")


if __name__ == "__main__":
    main()
