#!/usr/bin/env python3
"""ARONA model records: 10 MHz to 10 GHz at every corner, and Touchstone files"""

import json
import sys
from pathlib import Path
from types import SimpleNamespace

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from arona import bench, measure, model, spice  # noqa: E402

OSDI = ROOT / "build" / "arona_lna.osdi"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
SWEEP = "dec 40 10meg 10g"


def fitted(folder):
    """The parameters that the model bench fitted at one corner."""
    path = folder / "parameters.json"
    if not path.is_file():
        raise spice.SimulationError(f"{path}: missing; run the model bench at this corner first")
    try:
        record = json.loads(path.read_text())
        return record, model.Parameters(**record["parameters"])
        float(record["temp"])
    except (ValueError, KeyError, TypeError) as error:
        raise spice.SimulationError(f"{path}: garbled ({error})") from None


def sweep(parameters, temp, folder, pad):
    """The compiled model from 10 MHz to 10 GHz, in the bench's ports or on its own pins."""
    corner = SimpleNamespace(includes=lambda: "", vdd=1.8, temp=temp)
    device = f"{parameters.model_card()}\nNLNA pad rfout arona_lna_fit\n"
    spice.run(bench.port_bench(corner, device, SWEEP, osdi=OSDI, pad=pad), folder, "sweep")
    return bench.port_results(folder)


def at(frequency, values, where):
    return float(np.interp(np.log10(where), np.log10(frequency), values))


def corner_record(name, fit_folder, build):
    record, parameters = fitted(fit_folder / name)
    temp = float(record["temp"])

    # Sweep the model in the bench's ports
    print(f"{name}: model in the bench's ports, {SWEEP}", flush=True)
    frequency, network, figure = sweep(parameters, temp, build / "model-records" / name / "ports", True)
    s21, s11 = measure.db20(network.s[:, 1, 0]), measure.db20(network.s[:, 0, 0])
    flat = at(frequency, s21, 0.1e9)
    corner_3db = frequency[np.nonzero((frequency > 0.1e9) & (s21 < flat - 3))[0][0]]

    # Write the Touchstone file on the pins, with the noise parameters
    print(f"{name}: model on its pins, Touchstone", flush=True)
    pins_frequency, pins, _ = sweep(parameters, temp, build / "model-records" / name / "pins", False)
    nfmin_db, gamma, rn = model.noise_parameters(parameters, pins_frequency)
    pins.set_noise_a(pins.frequency, nfmin_db, gamma, rn)
    pins.comments = (f"ARONA Verilog-A model at {name}, code {record['code']}, fitted by the model bench; "
                     "ports on the RFIN and RFOUT pins, without pad or DC blocks")
    target = build / f"arona_{name}.s2p"
    pins.write_touchstone(str(target), skrf_comment=False)
    print(f"{name}: wrote {target}", flush=True)

    return {
        "corner": name, "code": record["code"],
        "s21_db": [at(frequency, s21, where) for where in (0.1e9, 0.9e9, 1.6e9, 10e9)],
        "f3db_ghz": corner_3db / 1e9,
        "s11_max_db": measure.band_worst(frequency, s11, 0.1e9, 1.6e9, "max")[1],
        "nf_db": [at(frequency, figure, where) for where in (0.2e9, 0.9e9, 1.6e9)],
        "curves": (frequency, s21, s11, figure),
    }


def plot(records, target):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for index, record in enumerate(records):
        frequency, s21, s11, figure = record["curves"]
        top.semilogx(frequency / 1e9, s21, color=f"C{index}", label=record["corner"])
        top.semilogx(frequency / 1e9, s11, color=f"C{index}", linestyle="--")
        bottom.semilogx(frequency / 1e9, figure, color=f"C{index}")
    top.axvspan(0.1, 1.6, color="0.92")
    top.set_ylabel("S21, S11 dashed (dB)")
    top.set_ylim(-30, 25)
    top.legend(loc="lower left", fontsize=7, ncol=5)
    top.grid(True, which="both", linewidth=0.3)
    bottom.axvspan(0.1, 1.6, color="0.92")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("NF (dB)")
    bottom.set_xlim(0.01, 10)
    bottom.set_ylim(0, 10)
    bottom.grid(True, which="both", linewidth=0.3)
    fig.suptitle("ARONA Verilog-A model, fitted at each corner")
    fig.tight_layout()
    fig.savefig(target, dpi=80)
    print(f"wrote {target}")


def main():
    if len(sys.argv) != 4:
        print("usage: records.py FIT_FOLDER BUILD PLOT", file=sys.stderr)
        sys.exit(2)
    fit_folder, build, target = (Path(argument) for argument in sys.argv[1:])
    if not OSDI.is_file():
        print(f"error: {OSDI} is missing; run make model first", file=sys.stderr)
        sys.exit(1)
    try:
        records = [corner_record(name, fit_folder, build) for name in CORNERS]
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    plot(records, target)

    # Print the table for the datasheet
    print("| Corner | Code | S21 0.1 / 0.9 / 1.6 / 10 GHz (dB) | -3 dB (GHz) | S11 max (dB) | NF 0.2 / 0.9 / 1.6 GHz (dB) |")
    print("|---|---|---|---|---|---|")
    for record in records:
        print(f"| {record['corner']} | {record['code']} | {' / '.join(f'{value:.1f}' for value in record['s21_db'])} "
              f"| {record['f3db_ghz']:.2f} | {record['s11_max_db']:.1f} | "
              f"{' / '.join(f'{value:.2f}' for value in record['nf_db'])} |")


if __name__ == "__main__":
    main()
