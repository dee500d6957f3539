#!/usr/bin/env python3
"""ARONA datasheet plots from a sign-off run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from arona import measure, spice  # noqa: E402


def rf_plot(spec, corner, target):
    """S21, S11 and NF at one corner, from the sparams and noise benches."""
    folder = spec / "sparams" / corner / "sparams"
    first, second = (spice.read_raw(folder / name)[0] for name in ("drive1.raw", "drive2.raw"))
    frequency = spice.vector(first, "frequency").real
    network = measure.two_port(frequency, spice.vector(first, "v(p1)"), spice.vector(first, "v(p2)"),
                               spice.vector(second, "v(p1)"), spice.vector(second, "v(p2)"))
    noise = spice.read_raw(spec / "noise" / corner / "noise" / "noise.raw")[0]
    noise_frequency = spice.vector(noise, "frequency").real
    figure = measure.noise_figure(spice.vector(noise, "inoise_spectrum").real)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.semilogx(frequency / 1e9, measure.db20(network.s[:, 1, 0]), label="S21")
    top.semilogx(frequency / 1e9, measure.db20(network.s[:, 0, 0]), label="S11")
    top.axvspan(0.1, 1.6, color="0.92")
    top.axhline(11, color="C0", linestyle=":")
    top.axhline(-7, color="C1", linestyle=":")
    top.set_ylabel("dB")
    top.set_ylim(-30, 25)
    top.legend(loc="lower left")
    top.grid(True, which="both", linewidth=0.3)
    bottom.semilogx(noise_frequency / 1e9, figure, color="C2", label="NF")
    bottom.axhline(5, color="C2", linestyle=":")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("NF (dB)")
    bottom.set_xlim(0.01, 10)
    bottom.set_ylim(0, 8)
    bottom.grid(True, which="both", linewidth=0.3)
    fig.suptitle(f"ARONA after calibration, {corner}, schematic")
    fig.tight_layout()
    fig.savefig(target, dpi=80)
    print(f"wrote {target}")


def calibration_plot(spec, corner, target):
    """EN, the search and CAL_DONE from the whole-circuit transient."""
    plot = spice.read_raw(spec / "whole" / corner / "tones.raw")[0]
    time = spice.vector(plot, "time") * 1e6
    vdd = max(spice.vector(plot, "v(en)"))
    code = sum((spice.vector(plot, f"v(xtop.code{bit})") > vdd / 2) * (1 << bit) for bit in range(5))
    fig, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    for offset, name in enumerate(("v(en)", "v(xtop.az)", "v(xtop.test)", "v(xtop.latch)", "v(cal_done)")):
        axes[0].plot(time, spice.vector(plot, name) / vdd + 1.2 * (4 - offset), linewidth=0.8)
        axes[0].text(4.45, 1.2 * (4 - offset) + 0.2, name[2:-1].replace("xtop.", "").upper(), fontsize=7)
    axes[0].set_yticks([])
    axes[1].step(time, code, where="post")
    axes[1].set_ylabel("code")
    axes[1].set_ylim(-1, 32)
    difference = (spice.vector(plot, "v(xtop.vrep)") - spice.vector(plot, "v(xtop.vext)")) * 1e3
    axes[2].plot(time, difference, linewidth=0.8)
    axes[2].set_ylabel("VREP - VEXT (mV)")
    axes[2].set_xlabel("time (us)")
    axes[2].set_xlim(0, 4.5)
    fig.suptitle(f"ARONA power-up calibration, {corner}, schematic")
    fig.tight_layout()
    fig.savefig(target, dpi=80)
    print(f"wrote {target}")


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "arona" / "spec")
    try:
        rf_plot(spec, "tt", ROOT / "doc" / "rf_tt.png")
        calibration_plot(spec, "tt", ROOT / "doc" / "calibration_tt.png")
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
