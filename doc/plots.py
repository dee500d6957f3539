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
sys.path.insert(0, str(ROOT / "benches"))
from arona import bench, measure, spice  # noqa: E402
from compression import TONE, output_powers, stairs  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
NETLIST = "every block extracted"


def s_parameters(spec, corner):
    frequency, network = bench.two_port_results(spec / "sparams" / corner / "sparams")
    return frequency, measure.db20(network.s[:, 1, 0]), measure.db20(network.s[:, 0, 0])


def noise_figure(spec, corner):
    plot = spice.read_raw(spec / "noise" / corner / "noise" / "noise.raw")[0]
    return spice.vector(plot, "frequency").real, measure.noise_figure(spice.vector(plot, "inoise_spectrum").real)


def rf_plot(spec, corner):
    """S21, S11 and NF at one corner, from the sparams and noise benches."""
    frequency, s21, s11 = s_parameters(spec, corner)
    noise_frequency, figure = noise_figure(spec, corner)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.semilogx(frequency / 1e9, s21, label="S21")
    top.semilogx(frequency / 1e9, s11, label="S11")
    top.axvspan(0.1, 1.6, color="0.92")
    top.axhline(11, color="C0", linestyle=":")
    top.axhline(-7, color="C1", linestyle=":")
    top.set_ylabel("dB")
    top.set_ylim(-30, 25)
    top.legend(loc="lower left")
    top.grid(True, which="both", linewidth=0.3)
    bottom.semilogx(noise_frequency / 1e9, figure, color="C2", label="NF")
    noise_axes(bottom, "C2")
    bottom.grid(True, which="both", linewidth=0.3)
    fig.suptitle(f"ARONA after calibration, {corner}, {NETLIST}")
    fig.tight_layout()
    return fig


def noise_axes(axes, limit_colour):
    axes.axhline(5, color=limit_colour, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_xlim(0.01, 10)
    axes.set_ylim(0, 8)


def rf_corners_plot(spec):
    """S21, S11 and NF at every corner."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for colour, corner in enumerate(CORNERS):
        frequency, s21, s11 = s_parameters(spec, corner)
        noise_frequency, figure = noise_figure(spec, corner)
        top.semilogx(frequency / 1e9, s21, color=f"C{colour}", linewidth=1, label=corner)
        top.semilogx(frequency / 1e9, s11, color=f"C{colour}", linewidth=1, linestyle="--")
        bottom.semilogx(noise_frequency / 1e9, figure, color=f"C{colour}", linewidth=1, label=corner)

    for axes in (top, bottom):
        axes.axvspan(0.1, 1.6, color="0.92")
        axes.grid(True, which="both", linewidth=0.3)
    top.axhline(11, color="k", linestyle=":")
    top.axhline(-7, color="k", linestyle=":")
    top.text(0.012, 12, "S21 (solid)", fontsize=8)
    top.text(0.012, -12, "S11 (dashed)", fontsize=8)
    top.set_ylabel("dB")
    top.set_ylim(-30, 25)
    top.legend(loc="lower right", fontsize=8, ncol=2)
    noise_axes(bottom, "k")
    bottom.legend(loc="lower right", fontsize=8, ncol=2)
    fig.suptitle(f"ARONA after calibration, five corners, {NETLIST}")
    fig.tight_layout()
    return fig


def compression_plot(spec):
    """Output power and gain at 900 MHz against input power at RFOUT, with each corner's input P1dB:
    solid on the schematic, which the specification's row names, dashed on the extracted blocks."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for colour, corner in enumerate(CORNERS):
        for folder, schematic, style in (("compression_schematic", True, "-"), ("compression", False, "--")):
            powers = np.array([power for power, _ in stairs(schematic)])
            output = np.array(output_powers(spec / "compression" / corner / folder, schematic, differential=False))
            gain = output - powers
            p1db = measure.input_p1db(powers, output)
            label = f"{corner}, P1dB {p1db:.1f} dBm" if style == "-" else None
            top.plot(powers, output, style, color=f"C{colour}", marker=".", linewidth=1)
            bottom.plot(powers, gain, style, color=f"C{colour}", marker=".", linewidth=1, label=label)
            if style == "-":
                top.plot(p1db, p1db + gain[0] - 1, color=f"C{colour}", marker="o", markerfacecolor="none")
                bottom.plot(p1db, gain[0] - 1, color=f"C{colour}", marker="o", markerfacecolor="none")

    top.set_ylabel("output power (dBm)")
    top.grid(True, linewidth=0.3)
    bottom.set_xlabel("available input power (dBm)")
    bottom.set_ylabel("gain (dB)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(loc="lower left", fontsize=8)
    fig.suptitle(f"ARONA at {TONE / 1e6:g} MHz, schematic solid, extracted dashed")
    fig.tight_layout()
    return fig


def supply_plot(spec):
    """Gain from VDD to the output port at every corner."""
    fig, axes = plt.subplots(figsize=(6, 3.5))
    for colour, corner in enumerate(CORNERS):
        plot = spice.read_raw(spec / "supply" / corner / "supply" / "supply.raw")[0]
        frequency = spice.vector(plot, "frequency").real
        axes.semilogx(frequency / 1e6, measure.db20(spice.vector(plot, "v(p2)")), color=f"C{colour}", linewidth=1,
                      label=corner)

    axes.axhline(-10, color="k", linestyle=":")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("VDD to output (dB)")
    axes.set_xlim(10, 200)
    axes.set_xticks([10, 20, 50, 100, 200], ["10", "20", "50", "100", "200"])
    axes.set_ylim(-17, -9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8, ncol=2)
    fig.suptitle(f"ARONA gain from VDD to the output, {NETLIST}")
    fig.tight_layout()
    return fig


def differential_plot(spec):
    """Differential gain, amplitude imbalance and phase error with DIFF high at every corner."""
    fig, (gain_axes, imbalance_axes, phase_axes) = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True)
    for colour, corner in enumerate(CORNERS):
        plot = spice.read_raw(spec / "sparams" / corner / "differential" / "mixer.raw")[0]
        frequency = spice.vector(plot, "frequency").real / 1e9
        positive, negative = spice.vector(plot, "v(outp)"), spice.vector(plot, "v(outn)")
        style = {"color": f"C{colour}", "linewidth": 1}
        gain_axes.semilogx(frequency, measure.differential_gain(positive, negative), label=corner, **style)
        imbalance_axes.semilogx(frequency, measure.amplitude_imbalance(positive, negative), **style)
        phase_axes.semilogx(frequency, measure.phase_error(positive, negative), **style)

    for axes, limit in ((gain_axes, [14]), (imbalance_axes, [-1, 1]), (phase_axes, [-5, 5])):
        axes.axvspan(0.1, 1.6, color="0.92")
        axes.grid(True, which="both", linewidth=0.3)
        for value in limit:
            axes.axhline(value, color="k", linestyle=":")
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.set_ylim(0, 25)
    gain_axes.legend(loc="lower left", fontsize=8, ncol=2)
    imbalance_axes.set_ylabel("imbalance (dB)")
    imbalance_axes.set_ylim(-2, 2)
    phase_axes.set_ylabel("phase error (deg)")
    phase_axes.set_ylim(-20, 20)
    phase_axes.set_xlabel("frequency (GHz)")
    phase_axes.set_xlim(0.01, 10)
    fig.suptitle(f"ARONA, DIFF high, OUTP and OUTN into 0.3 pF, {NETLIST}")
    fig.tight_layout()
    return fig


def calibration_plot(spec, corner):
    """EN, the search and CAL_DONE from the whole-circuit transient."""
    plot = spice.read_raw(spec / "whole" / corner / "tones.raw")[0]
    time = spice.vector(plot, "time") * 1e6
    vdd = max(spice.vector(plot, "v(en)"))
    code = sum((spice.vector(plot, f"v(xtop.code{bit})") > vdd / 2) * (1 << bit) for bit in range(5))
    fig, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    for offset, name in enumerate(("v(en)", "v(xtop.az)", "v(xtop.test)", "v(xtop.latch)", "v(cal_done)")):
        axes[0].plot(time, spice.vector(plot, name) / vdd + 1.2 * (4 - offset), linewidth=0.8)
        axes[0].text(4.25, 1.2 * (4 - offset) + 0.2, name[2:-1].replace("xtop.", "").upper(), fontsize=7)
    axes[0].set_yticks([])
    axes[1].step(time, code, where="post")
    axes[1].set_ylabel("code")
    axes[1].set_ylim(-1, 32)
    difference = (spice.vector(plot, "v(xtop.vrep)") - spice.vector(plot, "v(xtop.vext)")) * 1e3
    axes[2].plot(time, difference, linewidth=0.8)
    axes[2].set_ylabel("VREP - VEXT (mV)")
    axes[2].set_xlabel("time (us)")
    axes[2].set_xlim(0, 4.3)
    fig.suptitle(f"ARONA power-up calibration, {corner}, {NETLIST}")
    fig.tight_layout()
    return fig


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "arona" / "spec")
    print(f"reading {spec}", flush=True)

    # Draw every plot before writing any, so a bad input leaves the old set whole
    try:
        figures = {
            "rf_tt.png": rf_plot(spec, "tt"),
            "rf_corners.png": rf_corners_plot(spec),
            "compression.png": compression_plot(spec),
            "supply.png": supply_plot(spec),
            "differential.png": differential_plot(spec),
            "calibration_tt.png": calibration_plot(spec, "tt"),
        }
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    for name, fig in figures.items():
        target = ROOT / "doc" / name
        fig.savefig(target, dpi=80)
        plt.close(fig)
        print(f"wrote {target}")


if __name__ == "__main__":
    main()
