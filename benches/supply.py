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
write supply.raw v(p2)
quit
.endc
.end
"""


def run(corner):
    code, folder = bench.run_calibrated(corner, "supply", ".ac from VDD", lambda code: deck(corner, code))
    plot = spice.read_raw(folder / "supply.raw")[0]
    gain = measure.db20(spice.vector(plot, "v(p2)"))
    where, worst = measure.band_worst(spice.vector(plot, "frequency").real, gain, 10e6, 200e6, "max")
    print(f"worst supply gain {worst:.2f} dB at {where / 1e6:.1f} MHz", flush=True)
    return {"vdd_gain_max_db": worst, "code": code}


if __name__ == "__main__":
    bench.main(run)
