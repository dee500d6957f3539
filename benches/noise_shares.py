#!/usr/bin/env python3
"""ARONA noise shares by device group"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, spice  # noqa: E402
import noise  # noqa: E402

ANALYSIS = "noise {output} VS1 lin 3 200meg 1.6g 1"
POINTS = ((0.2e9, "0g2"), (0.9e9, "0g9"), (1.6e9, "1g6"))
SOURCE = "rs1"
GROUPS = {
    "m1": ["xcore.xm1"],
    "m2n": ["xcore.xm2n"],
    "m2p": ["xcore.xm2p"],
    "m3": ["xcore.xm3"],
    "sink": ["xcore.xms", "xcore.xrs1", "xcore.xrs2", "xcore.xmsd", "xcore.xrsd", "xcore.xrgs1", "xcore.xrgs2", "xcore.xrgs3",
             "xcore.xrgs4"],
    "r1": ["xcore.xr1"],
}
# Every device of the balun counts in its share, whatever its name.
BALUN = "xbal."
TOLERANCE = 0.03


def deck(corner, code, differential=False):
    # Reuse the noise figure decks, so the 290 K source and the noiseless load stay as signed off,
    # and swap their sweep for three points with the per-device summary.
    text = noise.differential_deck(corner, code) if differential else noise.deck(corner, code)
    output = "v(outp,outn)" if differential else "v(p2)"
    for pattern, line in ((r"(?m)^ARONA noise figure(, DIFF high)?$", "ARONA noise shares"),
                          (r"(?m)^noise .*$", ANALYSIS.format(output=output)),
                          (r"(?m)^write .*$", "write shares.raw")):
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise spice.SimulationError(f"the noise figure deck has no single line matching {pattern!r}")
    return text


def device_totals(plot):
    """Each device's output noise power density (V^2/Hz), keyed by its instance path (xcore.xm1, rs1).

    A device's parts (.id, .1overf, _thermal and so on) extend its total's name and are skipped.
    A kit device is a subcircuit, so the element inside it (msky130..., rbody, rhead) is dropped
    from the key, and the pieces of one device are summed in power.
    """
    names = [name for name in plot["vectors"] if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"]
    known = set(names)
    totals = [name for name in names
              if not any(name[:index] in known for index, letter in enumerate(name) if letter in "._")]
    powers = {}
    for name in totals:
        parts = re.sub(r"^onoise[._]", "", name.lower()).split(".")
        key = ".".join(parts[1:-1]) if len(parts) >= 3 else parts[-1]
        powers[key] = powers.get(key, 0.0) + spice.vector(plot, name).real ** 2
    return powers


def group_of(key):
    for group, members in GROUPS.items():
        if key in members:
            return group
    return "balun" if key.startswith(BALUN) else "rest"


def print_table(shares, factor, figure):
    print("F - 1 shares by group", flush=True)
    print(f"  {'GHz':<24}" + "".join(f"{frequency / 1e9:9.1f}" for frequency, _ in POINTS), flush=True)
    for group, values in shares.items():
        print(f"  {group:<24}" + "".join(f"{value:9.3f}" for value in values), flush=True)
    print(f"  {'sum of groups':<24}" + "".join(f"{value:9.3f}" for value in sum(shares.values())), flush=True)
    print(f"  {'F - 1 from inoise':<24}" + "".join(f"{value:9.3f}" for value in factor - 1), flush=True)
    print(f"  {'NF (dB)':<24}" + "".join(f"{value:9.2f}" for value in figure), flush=True)


def shares_of(folder, differential):
    """Each group's share of F - 1 from a run's shares.raw, printed, as figures named by group and frequency."""
    plot = spice.read_raw(folder / "shares.raw")[0]
    frequency = spice.vector(plot, "frequency").real
    wanted = np.array([point for point, _ in POINTS])
    if frequency.shape != wanted.shape or not np.allclose(frequency, wanted, rtol=1e-6):
        raise spice.SimulationError(f"the sweep gave {frequency} Hz, not {wanted} Hz")

    # Check that the device totals make up the output noise
    powers = device_totals(plot)
    output = spice.vector(plot, "onoise_spectrum").real ** 2
    if SOURCE not in powers:
        raise spice.SimulationError(f"no output noise from the source resistor {SOURCE.upper()}")
    closure = sum(powers.values()) / output
    print(f"device noise powers over onoise_spectrum squared: {', '.join(f'{value:.4f}' for value in closure)}", flush=True)
    if np.any(np.abs(closure - 1) > 1e-3):
        raise spice.SimulationError("the device noise powers do not add up to the output noise")

    # Check the source resistor against 4 k T0 R through the same gain
    gain = spice.vector(plot, "onoise_spectrum").real / spice.vector(plot, "inoise_spectrum").real
    reference = powers[SOURCE] / gain ** 2 / (4 * measure.BOLTZMANN * measure.T0 * 50)
    print(f"source resistor noise over 4 k T0 R: {', '.join(f'{value:.4f}' for value in reference)}", flush=True)

    # Sum each group's share of F - 1
    shares = {group: np.zeros_like(frequency) for group in [*GROUPS, "balun", "rest"]}
    members = {group: [] for group in shares}
    for key, power in powers.items():
        if key == SOURCE:
            continue
        group = group_of(key)
        shares[group] += power / powers[SOURCE]
        members[group].append(key)
    absent = [member for group in GROUPS for member in GROUPS[group] if member not in members[group]]
    if differential and not members["balun"]:
        absent.append(BALUN + "*")
    if absent:
        raise spice.SimulationError(f"no noise from {', '.join(absent)}: run with --schematic, and rename the group's members if the core renamed them")
    figure = measure.noise_figure(spice.vector(plot, "inoise_spectrum").real)
    factor = 10 ** (figure / 10)
    print_table(shares, factor, figure)

    # Name the largest devices in the rest
    middle = len(POINTS) // 2
    largest = sorted(members["rest"], key=lambda key: -powers[key][middle])[:4]
    print(f"largest in the rest at {POINTS[middle][0] / 1e9:.1f} GHz: "
          + ", ".join(f"{key} {powers[key][middle] / powers[SOURCE][middle]:.3f}" for key in largest), flush=True)

    error = np.abs(sum(shares.values()) / (factor - 1) - 1)
    if np.any(error > TOLERANCE):
        raise spice.SimulationError(f"group shares miss F - 1 by up to {100 * error.max():.1f} %")

    prefix = "diff_" if differential else ""
    figures = {}
    for index, (_, label) in enumerate(POINTS):
        for group, values in shares.items():
            figures[f"{prefix}{group}_share_{label}"] = float(values[index])
        figures[f"{prefix}f_{label}"] = float(factor[index])
        figures[f"{prefix}nf_{label}_db"] = float(figure[index])
    return figures | {f"{prefix}share_error_pct_max": float(100 * error.max())}


def run(corner):
    code, folder = bench.run_calibrated(corner, "noise_shares", ".noise with device summary", lambda code: deck(corner, code))
    figures = shares_of(folder, differential=False)

    folder = bench.run_differential(corner, code, ".noise with device summary on v(outp,outn)",
                                    deck(corner, code, differential=True))
    return figures | shares_of(folder, differential=True) | {"code": code}


if __name__ == "__main__":
    bench.main(run)
