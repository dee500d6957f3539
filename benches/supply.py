#!/usr/bin/env python3
"""ARONA supply rejection bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, spice  # noqa: E402


def deck(corner, code):
    return f"""ARONA gain from VDD to the output
{corner.includes()}
VDD vdd 0 dc {corner.vdd} ac 1
{bench.rf_path(corner, code)}
{bench.PORTS}VS1 src1 0 0
VS2 src2 0 0

.control
set num_threads=1
set filetype=ascii
ac dec 40 10meg 200meg
write supply.raw v(p2) v(out)
quit
.endc
.end
"""


def differential_deck(corner, code):
    return bench.with_diff_high(deck(corner, code), corner, code,
                                ("ARONA gain from VDD to the output\n", "ARONA gain from VDD to OUTP - OUTN, DIFF high\n"),
                                ("write supply.raw v(p2) v(out)", "write supply.raw v(outp) v(outn)"))


def rfout(plot):
    return spice.vector(plot, "v(p2)")


def core_output(plot):
    return spice.vector(plot, "v(out)")


def differential(plot):
    return spice.vector(plot, "v(outp)") - spice.vector(plot, "v(outn)")


def worst_gain(plot, output, what):
    """The worst gain from VDD to an output of a supply.raw plot from 10 to 200 MHz, printed with its frequency."""
    where, worst = measure.band_worst(spice.vector(plot, "frequency").real, measure.db20(output(plot)), 10e6, 200e6, "max")
    print(f"worst supply gain to {what} {worst:.2f} dB at {where / 1e6:.1f} MHz", flush=True)
    return worst


def run(corner):
    code, folder = bench.run_calibrated(corner, "supply", ".ac from VDD", lambda code: deck(corner, code))
    plot = spice.read_raw(folder / "supply.raw")[0]
    figures = {"vdd_gain_max_db": worst_gain(plot, rfout, "RFOUT"), "vdd_out_gain_max_db": worst_gain(plot, core_output, "OUT")}

    folder = bench.run_differential(corner, code, ".ac from VDD", differential_deck(corner, code))
    plot = spice.read_raw(folder / "supply.raw")[0]
    return figures | {"vdd_diff_gain_max_db": worst_gain(plot, differential, "OUTP - OUTN"), "code": code}


if __name__ == "__main__":
    bench.main(run)
