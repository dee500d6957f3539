#!/usr/bin/env python3
"""ARONA trim search benches in Icarus Verilog."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "arona_sar.sv"
BENCHES = [
    ("arona_sar_tb", "failures"),
    ("arona_sar_reset_tb", "unknown_outputs"),
]


def stop(message, status=1):
    print(f"run.py: {message}", file=sys.stderr)
    sys.exit(status)


def main():
    build = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build" / "logic"

    # Check the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on the PATH", 2)
    build.mkdir(parents=True, exist_ok=True)

    counts = []
    for top, figure in BENCHES:
        source = ROOT / "tests" / "logic" / f"{top}.sv"
        image = build / f"{top}.vvp"

        # Compile the bench
        print(f"compiling {top} into {image}", flush=True)
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(source)],
            capture_output=True, text=True)
        if compiled.returncode != 0:
            sys.stderr.write(compiled.stdout + compiled.stderr)
            stop(f"iverilog failed on {top}")

        # Run it and keep its count line for the end
        print(f"running {top}", flush=True)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build)
        lines = [line for line in result.stdout.splitlines() if line.strip()]
        pattern = re.compile(rf"^{figure} = (\d+)$")
        if result.returncode != 0 or not lines or not pattern.match(lines[-1]):
            sys.stderr.write(result.stdout + result.stderr)
            stop(f"{top} did not end with its line '{figure} = N'")
        for line in lines[:-1]:
            print(f"  {line}")
        counts.append(lines[-1])

    # Report the figures
    for line in counts:
        print(line)


if __name__ == "__main__":
    main()
