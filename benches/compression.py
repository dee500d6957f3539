#!/usr/bin/env python3
"""ARONA input compression bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, spice  # noqa: E402

TONE = 900e6
SMALL_DBM = -40
# Steps of 2 dB about the 1 dB point, which lies between -23 and -19 dBm at every corner on the schematic
# and between -21 and -18 dBm on the extracted blocks, whose gain is about 1 dB lower
SCHEMATIC_STEPS_DBM = [-24, -22, -20, -18]
EXTRACTED_STEPS_DBM = [-22, -20, -18]
READ_CYCLES = 6
# Settling before each pair of read windows, in periods. Under a large tone the DC blocks, the follower's
# gate and sink bias and the core's bias filters move the operating point for about 100 ns after the tone
# starts, and each 2 dB step moves it again by a part of that.
SMALL_SETTLE = 18
FIRST_SETTLE = 90
STEP_SETTLE = 72
SETTLED_DB = 0.01
STEP = 20e-12
# The three staircases run side by side, each ngspice on one thread. The differential mode runs on the
# schematic only, which its row judges, to keep the sign-off within its time.
PARALLEL_RUNS = 3


def stairs(schematic):
    """(input power in dBm, end time of its stair in s) for the small-signal stair and each step."""
    steps = SCHEMATIC_STEPS_DBM if schematic else EXTRACTED_STEPS_DBM
    settles = [SMALL_SETTLE, FIRST_SETTLE] + [STEP_SETTLE] * (len(steps) - 1)
    ends = np.cumsum([settle + 2 * READ_CYCLES for settle in settles]) / TONE
    return list(zip([SMALL_DBM] + steps, ends))


def amplitude_of(power):
    # available power from a 50 ohm source of EMF amplitude A is A^2 / 400 ohm
    return np.sqrt(400 * 1e-3 * 10 ** (power / 10))


def source(schematic):
    """The tone source as a chain of SIN sources, each adding its stair's amplitude step from the start of
    that stair, a whole number of periods, so that every step lands on a zero crossing."""
    lines, start, previous = ["* tone source, one amplitude step a stair"], 0.0, 0.0
    nodes = ["src1"] + [f"tone{index}" for index in range(1, len(stairs(schematic)))] + ["0"]
    for index, (power, end) in enumerate(stairs(schematic)):
        amplitude = amplitude_of(power)
        lines.append(f"VS1_{index} {nodes[index]} {nodes[index + 1]} sin(0 {amplitude - previous:.6g} {TONE:g} {start:.9g})")
        previous, start = amplitude, end
    return "\n".join(lines) + "\n"


def deck(corner, code, schematic):
    netlist = "schematic" if schematic else "extracted"
    return f"""ARONA compression at 900 MHz, {netlist} blocks
{corner.includes(schematic)}
VDD vdd 0 {corner.vdd}
{bench.rf_path(corner, code)}
{bench.PORTS}{source(schematic)}VS2 src2 0 0

.control
set num_threads=1
set filetype=ascii
tran {STEP:g} {stairs(schematic)[-1][1]:.9g} 0 {STEP:g}
write tones.raw v(p2)
quit
.endc
.end
"""


def differential_deck(corner, code, schematic):
    text = deck(corner, code, schematic)
    title = text.split("\n", 1)[0]
    return bench.with_diff_high(text, corner, code, (title + "\n", title + ", DIFF high\n"),
                                (" v(p2)\n", " v(outp) v(outn)\n"))


def output_powers(folder, schematic, differential):
    """Output power (dBm) at the end of each stair: into the 50 ohm port at RFOUT, or of OUTP - OUTN
    across 100 ohm."""
    plot = spice.read_raw(Path(folder) / "tones.raw")[0]
    time = spice.vector(plot, "time")

    def tone(name, end):
        return measure.settled_phasor(time, spice.vector(plot, name), TONE, READ_CYCLES, end, SETTLED_DB)

    if differential:
        return [float(measure.differential_dbm(tone("v(outp)", end), tone("v(outn)", end))) for _, end in stairs(schematic)]
    return [float(measure.dbm(tone("v(p2)", end))) for _, end in stairs(schematic)]


def compression_point(output, schematic, what):
    powers = [power for power, _ in stairs(schematic)]
    for power, level in zip(powers, output):
        print(f"  {power:6.1f} dBm in, {level:7.2f} dBm out {what}", flush=True)
    return measure.input_p1db(powers, output)


def run(corner):
    # The schematic runs on the code that the search reached on the extracted blocks, which is the code
    # that the part holds at this corner.
    code, _ = bench.calibrate(corner)
    runs = {
        "ip1db_extracted_dbm": ("compression", False, False, "at RFOUT, extracted"),
        "ip1db_dbm": ("compression_schematic", True, False, "at RFOUT, schematic"),
        "diff_ip1db_dbm": ("differential_schematic", True, True, "across OUTP - OUTN, schematic"),
    }
    print(f"900 MHz staircases at {corner.name}, code {code}: {', '.join(name for name, *_ in runs.values())}",
          flush=True)
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        done = {figure: pool.submit(spice.run, (differential_deck if differential else deck)(corner, code, schematic),
                                    corner.folder / name, name)
                for figure, (name, schematic, differential, _) in runs.items()}
    figures = {}
    for figure, (name, schematic, differential, what) in runs.items():
        done[figure].result()
        print(f"{name}:", flush=True)
        figures[figure] = compression_point(output_powers(corner.folder / name, schematic, differential), schematic, what)
    return figures | {"code": code}


if __name__ == "__main__":
    bench.main(run)
