#!/usr/bin/env python3
"""ARONA noise figure bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, spice  # noqa: E402

T0_CELSIUS = measure.T0 - 273.15


def deck(corner, code):
    # The source resistor sits at 290 K whatever the corner, and the load is noiseless, as a
    # calibrated noise-figure meter would see it. The resistor's own temp= is misread by ngspice 45,
    # so dtemp offsets it from the corner. The default solver is kept, since KLU breaks .noise.
    return f"""ARONA noise figure
{corner.includes()}
VDD vdd 0 {corner.vdd}
{bench.rf_path(corner, code)}
* ports: source at 290 K, noiseless load
RS1 src1 p1 50 dtemp={T0_CELSIUS - corner.temp:.4g}
CB1 p1 pad {bench.DC_BLOCK:g}
CPAD pad 0 {bench.PAD:g}
CB2 rfout p2 {bench.DC_BLOCK:g}
RS2 p2 0 50 noisy=0
VS1 src1 0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
noise v(p2) VS1 dec 40 200meg 1.6g
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
quit
.endc
.end
"""


def differential_deck(corner, code):
    # DIFF high, with the mixer inputs alone on OUTP and OUTN and RFOUT idle into a noiseless port
    return bench.with_diff_high(deck(corner, code), corner, code,
                                ("ARONA noise figure\n", "ARONA noise figure, DIFF high\n"),
                                ("noise v(p2) VS1", "noise v(outp,outn) VS1"))


def worst_figure(folder, what):
    """The worst NF from 0.2 to 1.6 GHz of a run's noise.raw, printed with its frequency."""
    plot = spice.read_raw(folder / "noise.raw")[0]
    figure = measure.noise_figure(spice.vector(plot, "inoise_spectrum").real)
    where, worst = measure.band_worst(spice.vector(plot, "frequency").real, figure, 0.2e9, 1.6e9, "max")
    print(f"worst NF {what} {worst:.2f} dB at {where / 1e9:.3f} GHz", flush=True)
    return worst


def run(corner):
    code, folder = bench.run_calibrated(corner, "noise", ".noise", lambda code: deck(corner, code))
    figures = {"nf_max_db": worst_figure(folder, "at RFOUT")}

    folder = bench.run_differential(corner, code, ".noise on v(outp,outn)", differential_deck(corner, code))
    return figures | {"diff_nf_max_db": worst_figure(folder, "on OUTP - OUTN"), "code": code}


if __name__ == "__main__":
    bench.main(run)
