#!/usr/bin/env python3
"""Figures of the whole-circuit and trim transients"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, spice  # noqa: E402

CYCLES_200 = 10
CYCLES_900 = 45


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    wanted = sys.argv[1:] or ["rin"]
    try:
        log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
        if not log:
            raise spice.SimulationError(f"{folder / 'run.log'}: missing or empty")
        plot = spice.read_raw(folder / "tones.raw")[0]
        time = spice.vector(plot, "time")
        source, port = spice.vector(plot, "v(src1)"), spice.vector(plot, "v(p1)")
        voltage = measure.phasor(time, port, 200e6, CYCLES_200)
        current = measure.phasor(time, (source - port) / 50, 200e6, CYCLES_200)
        figures = {"rin_ohm": (voltage / current).real, "code": bench.code_from_log(log, vdd)}
        if "gain" in wanted:
            output = measure.phasor(time, spice.vector(plot, "v(p2)"), 900e6, CYCLES_900)
            tone = measure.phasor(time, source, 900e6, CYCLES_900)
            figures["gain_db"] = float(measure.db20(2 * output / tone))
        if "power" in wanted:
            figures["power_mw"] = -spice.printed(log, "supply_a") * vdd * 1e3
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
