#!/usr/bin/env python3
"""ARONA input compression bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, spice  # noqa: E402

TONE = 900e6
POWERS_DBM = [-40, -34, -30, -28, -26, -24, -22, -20, -18, -16, -13, -10]
CYCLES = 8
SETTLE_CYCLES = 6


def deck(corner, code, amplitudes):
    stop = (CYCLES + SETTLE_CYCLES) / TONE
    runs = "\n".join(f"alter VS1 sin = [ 0 {amplitude:.6g} {TONE:g} 0 ]\ntran 4p {stop:.6g} 0 8p\nwrite tone{index}.raw v(p2)"
                     for index, amplitude in enumerate(amplitudes))
    return f"""ARONA compression at 900 MHz
{corner.includes()}
VDD vdd 0 {corner.vdd}
{bench.rf_path(corner, code)}
{bench.PORTS}VS1 src1 0 sin(0 1m {TONE:g} 0)
VS2 src2 0 0

.control
set num_threads=1
set filetype=ascii
{runs}
quit
.endc
.end
"""


def output_powers(folder):
    """Output power (dBm) of each tone run, in the order of POWERS_DBM."""
    output = []
    for index, _ in enumerate(POWERS_DBM):
        plot = spice.read_raw(folder / f"tone{index}.raw")[0]
        amplitude = measure.phasor(spice.vector(plot, "time"), spice.vector(plot, "v(p2)"), TONE, CYCLES)
        output.append(measure.dbm(amplitude))
    return output


def run(corner):
    # available power from a 50 ohm source of EMF amplitude A is A^2 / 400 ohm
    amplitudes = [np.sqrt(400 * 1e-3 * 10 ** (power / 10)) for power in POWERS_DBM]
    code, folder = bench.run_calibrated(corner, "compression", f"900 MHz transients at {len(POWERS_DBM)} powers",
                                        lambda code: deck(corner, code, amplitudes))
    output = output_powers(folder)
    for power, level in zip(POWERS_DBM, output):
        print(f"  {power:6.1f} dBm in, {level:7.2f} dBm out", flush=True)
    return {"ip1db_dbm": measure.input_p1db(POWERS_DBM, output), "code": code}


if __name__ == "__main__":
    bench.main(run)
