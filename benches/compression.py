#!/usr/bin/env python3
"""ARONA input compression bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, spice  # noqa: E402

TONE = 900e6
# The small-signal step, then steps about the 1 dB point, which lies between -21 and -18 dBm at every corner
POWERS_DBM = [-40, -24, -22, -20, -18, -16, -13]
# DIFF high compresses beyond -20 dBm at every corner, so its sweep keeps the upper steps only.
DIFF_POWERS_DBM = [-40, -22, -20, -18, -16, -13]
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


def differential_deck(corner, code, amplitudes):
    text = bench.with_diff_high(deck(corner, code, amplitudes), corner, code,
                                ("ARONA compression at 900 MHz\n", "ARONA compression at 900 MHz, DIFF high\n"))
    return text.replace(" v(p2)\n", " v(outp) v(outn)\n")


def tone(plot, name):
    return measure.phasor(spice.vector(plot, "time"), spice.vector(plot, name), TONE, CYCLES)


def output_powers(folder, differential=False):
    """Output power (dBm) of each tone run, in the order of POWERS_DBM (DIFF_POWERS_DBM): into the 50 ohm
    port at RFOUT, or of OUTP - OUTN across 100 ohm."""
    output = []
    for index, _ in enumerate(DIFF_POWERS_DBM if differential else POWERS_DBM):
        plot = spice.read_raw(folder / f"tone{index}.raw")[0]
        if differential:
            output.append(float(measure.differential_dbm(tone(plot, "v(outp)"), tone(plot, "v(outn)"))))
        else:
            output.append(measure.dbm(tone(plot, "v(p2)")))
    return output


def compression_point(powers, output, what):
    for power, level in zip(powers, output):
        print(f"  {power:6.1f} dBm in, {level:7.2f} dBm out {what}", flush=True)
    return measure.input_p1db(powers, output)


def amplitudes_of(powers):
    # available power from a 50 ohm source of EMF amplitude A is A^2 / 400 ohm
    return [np.sqrt(400 * 1e-3 * 10 ** (power / 10)) for power in powers]


def run(corner):
    code, folder = bench.run_calibrated(corner, "compression", f"900 MHz transients at {len(POWERS_DBM)} powers",
                                        lambda code: deck(corner, code, amplitudes_of(POWERS_DBM)))
    figures = {"ip1db_dbm": compression_point(POWERS_DBM, output_powers(folder), "at RFOUT")}

    folder = bench.run_differential(corner, code, f"900 MHz transients at {len(DIFF_POWERS_DBM)} powers",
                                    differential_deck(corner, code, amplitudes_of(DIFF_POWERS_DBM)))
    output = output_powers(folder, differential=True)
    return figures | {"diff_ip1db_dbm": compression_point(DIFF_POWERS_DBM, output, "across OUTP - OUTN"), "code": code}


if __name__ == "__main__":
    bench.main(run)
