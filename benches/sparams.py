#!/usr/bin/env python3
"""ARONA S-parameter bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, spice  # noqa: E402


def deck(corner, code, both_ports=True):
    second = """alter VS1 ac = 0
alter VS2 ac = 1
ac dec 40 10meg 10g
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
ac dec 40 10meg 10g
write drive1.raw v(p1) v(p2)
{second}quit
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
    return measure.band_worst(frequency, measure.db20(measure.reflection(spice.vector(plot, "v(p1)"))), 0.1e9, 1.6e9, "max")[1]


def run(corner):
    code, folder = bench.run_calibrated(corner, "sparams", "two-port .ac", lambda code: deck(corner, code))
    frequency, network = bench.two_port_results(folder)
    k, delta = measure.rollett(network)
    figures = {
        "s21_min_db": measure.band_worst(frequency, measure.db20(network.s[:, 1, 0]), 0.1e9, 1.6e9, "min")[1],
        "s11_max_db": measure.band_worst(frequency, measure.db20(network.s[:, 0, 0]), 0.1e9, 1.6e9, "max")[1],
        "k_min": measure.band_worst(frequency, k, 10e6, 10e9, "min")[1],
        "delta_max": measure.band_worst(frequency, delta, 10e6, 10e9, "max")[1],
    }
    return figures | {"code": code, "s11_reset_max_db": match_before_calibration(corner)}


if __name__ == "__main__":
    bench.main(run)
