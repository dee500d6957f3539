#!/usr/bin/env python3
"""ARONA S-parameter bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, spice  # noqa: E402

BAND = (0.1e9, 1.6e9)
STABILITY_BAND = (10e6, 10e9)
SWEEP = "dec 40 10meg 10g"

# The output ports are lifted to a teraohm for the run with the mixer inputs alone.
OPEN = 1e12


def deck(corner, code, both_ports=True):
    second = f"""alter VS1 ac = 0
alter VS2 ac = 1
ac {SWEEP}
write drive2.raw v(p1) v(p2)
""" if both_ports else ""
    return f"""ARONA two-port S-parameters
{corner.includes()}
VDD vdd 0 {corner.vdd}
{bench.rf_path(corner, code)}
{bench.PORTS}VS1 src1 0 dc 0 ac 1
VS2 src2 0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
ac {SWEEP}
write drive1.raw v(p1) v(p2)
{second}quit
.endc
.end
"""


def differential_deck(corner, code):
    return f"""ARONA differential S-parameters, DIFF high
{corner.includes()}
VDD vdd 0 {corner.vdd}
{bench.rf_path(corner, code, diff=True)}
{bench.PORTS}{bench.OUTPUT_PORTS}VS1 src1 0 dc 0 ac 1
VS2 src2 0 dc 0 ac 0
VSP srcp 0 dc 0 ac 0
VSN srcn 0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii

* run with the mixer inputs alone on OUTP and OUTN
alter RSP = {OPEN:g}
alter RSN = {OPEN:g}
ac {SWEEP}
write mixer.raw v(p1) v(outp) v(outn)

* drive the three 50 ohm ports in turn
alter RSP = 50
alter RSN = 50
ac {SWEEP}
write drive1.raw v(p1) v(pp) v(pn)
alter VS1 ac = 0
alter VSP ac = 1
ac {SWEEP}
write drive2.raw v(p1) v(pp) v(pn)
alter VSP ac = 0
alter VSN ac = 1
ac {SWEEP}
write drive3.raw v(p1) v(pp) v(pn)
quit
.endc
.end
"""


def match_before_calibration(corner):
    """S11 over the band at the reset code, as the part powers up."""
    folder = corner.folder / "reset_code"
    print(f"one-port .ac at {corner.name}, reset code {bench.RESET_CODE}", flush=True)
    spice.run(deck(corner, bench.RESET_CODE, both_ports=False), folder, "reset_code")
    plot = spice.read_raw(folder / "drive1.raw")[0]
    frequency = spice.vector(plot, "frequency").real
    return measure.band_worst(frequency, measure.db20(measure.reflection(spice.vector(plot, "v(p1)"))), *BAND, "max")[1]


def differential_figures(folder):
    """Gain, balance and S11 with the mixer inputs alone; K and |Delta| of the mixed-mode two-port."""
    mixer = spice.read_raw(folder / "mixer.raw")[0]
    frequency = spice.vector(mixer, "frequency").real
    positive, negative = spice.vector(mixer, "v(outp)"), spice.vector(mixer, "v(outn)")
    gain = measure.differential_gain(positive, negative)
    (imbalance_at, imbalance), (phase_at, phase) = measure.worst_balance(frequency, positive, negative, *BAND)
    print(f"worst imbalance {imbalance:+.3f} dB at {imbalance_at / 1e9:.3f} GHz, "
          f"worst phase error {phase:+.2f} deg at {phase_at / 1e9:.3f} GHz", flush=True)

    drives = [spice.read_raw(folder / f"drive{port}.raw")[0] for port in (1, 2, 3)]
    voltages = [[spice.vector(plot, name) for name in ("v(p1)", "v(pp)", "v(pn)")] for plot in drives]
    network = measure.differential_two_port(measure.n_port(spice.vector(drives[0], "frequency").real, voltages))
    k, delta = measure.rollett(network)
    return {
        "diff_gain_min_db": measure.band_worst(frequency, gain, *BAND, "min")[1],
        "diff_imbalance_max_db": abs(imbalance),
        "diff_phase_error_max_deg": abs(phase),
        "diff_s11_max_db": measure.band_worst(frequency, measure.db20(measure.reflection(spice.vector(mixer, "v(p1)"))),
                                              *BAND, "max")[1],
        "diff_k_min": measure.band_worst(network.f, k, *STABILITY_BAND, "min")[1],
        "diff_delta_max": measure.band_worst(network.f, delta, *STABILITY_BAND, "max")[1],
    }


def run(corner):
    code, folder = bench.run_calibrated(corner, "sparams", "two-port .ac", lambda code: deck(corner, code))
    frequency, network = bench.two_port_results(folder)
    k, delta = measure.rollett(network)
    figures = {
        "s21_min_db": measure.band_worst(frequency, measure.db20(network.s[:, 1, 0]), *BAND, "min")[1],
        "s11_max_db": measure.band_worst(frequency, measure.db20(network.s[:, 0, 0]), *BAND, "max")[1],
        "k_min": measure.band_worst(frequency, k, *STABILITY_BAND, "min")[1],
        "delta_max": measure.band_worst(frequency, delta, *STABILITY_BAND, "max")[1],
    }

    folder = bench.run_differential(corner, code, "three-port .ac", differential_deck(corner, code))
    figures |= differential_figures(folder)
    return figures | {"code": code, "s11_reset_max_db": match_before_calibration(corner)}


if __name__ == "__main__":
    bench.main(run)
