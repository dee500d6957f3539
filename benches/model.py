#!/usr/bin/env python3
"""ARONA model bench: fit from the blocks alone, compare with the whole RF path"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from arona import bench, measure, model, spice  # noqa: E402

OSDI = bench.ROOT / "build" / "arona_lna.osdi"
FIT_SWEEP = "lin 16 100meg 1.6g"
NOISE_SWEEP = "lin 15 200meg 1.6g"
NOISE_RESISTANCES = (50.0, 100.0)
COMPARED = (0.2e9, 0.9e9, 1.6e9)
T0_CELSIUS = measure.T0 - 273.15


def control(body):
    return f"""
.control
set num_threads=1
set filetype=ascii
{body}
quit
.endc
.end
"""


def blocks_alone(corner, currents, out_level=None):
    """The core and the buffer, each on its own, fed by ideal bias currents."""
    bias_out = f"RINDC in vin 1g\nVIN vin 0 {out_level}\n" if out_level is not None else "RINDC in out 1g\n"
    return f"""* bias currents of the corner, ideal
VDD vdd 0 {corner.vdd}
IDAC vdd idac {currents['idac']:.6g}
IINV ib_inv 0 {currents['ib_inv']:.6g}
IM3 ib_m3 0 {currents['ib_m3']:.6g}
ICAS vdd ib_cas {currents['ib_cas']:.6g}
IBUF vdd ib_buf {currents['ib_buf']:.6g}

* core and buffer, each alone
XCORE vdd 0 rfin out idac ib_inv ib_m3 ib_cas arona_core
XBUF vdd 0 in rfout ib_buf arona_buffer
{bias_out}"""


def bias_point(corner, code):
    """Currents into the core's and the buffer's bias pins, and OUT's level, where the bias block and the DAC
    meet those blocks at the calibrated code.

    The pins settle where each source's output curve meets its load's, so the operating point is solved with
    both in one .op, and the currents that it gives then feed the blocks alone. A pin held at a level taken
    from design currents misses it: at ss_hot IB_CAS's mirror runs near triode, gave 23 uA instead of about
    40 uA, and left RFIN 0.19 V low with the sink deep in triode.
    """
    codes = "".join(f"VCODE{bit} code{bit} {'vdd' if code >> bit & 1 else 0} 0\n" for bit in range(bench.CODE_BITS))
    deck = f"""ARONA model: bias point of the core and the buffer
{corner.includes()}
VDD vdd 0 {corner.vdd}
VEN en vdd 0
IIREF vdd iref 10u
{codes}
* bias block and DAC
XBIAS vdd 0 iref en 0 b_inv b_m3 b_cas b_buf ib_bal ib_dac ib_rep ib_cmp itest arona_bias
XDAC vdd 0 ib_dac code0 code1 code2 code3 code4 b_dac idac_rep arona_dac

* core and buffer on the same pins, each pin through an ammeter
VMINV ib_inv b_inv 0
VMM3 ib_m3 b_m3 0
VMCAS b_cas ib_cas 0
VMBUF b_buf ib_buf 0
VMDAC b_dac idac 0
XCORE vdd 0 rfin out idac ib_inv ib_m3 ib_cas arona_core
XBUF vdd 0 out rfout ib_buf arona_buffer

* the outputs that neither block uses, held mid-supply
VPREP idac_rep 0 {corner.vdd / 2:.6g}
VPIBREP ib_rep 0 {corner.vdd / 2:.6g}
VPCMP ib_cmp 0 {corner.vdd / 2:.6g}
VPTEST itest 0 {corner.vdd / 2:.6g}
VPBAL ib_bal 0 {corner.vdd / 2:.6g}
{control("op" + chr(10) + "print i(vminv) i(vmm3) i(vmcas) i(vmbuf) i(vmdac) v(out) v(rfin)")}"""
    log = spice.run(deck, corner.folder / "bias", "bias")
    currents = {
        "ib_inv": spice.printed(log, "i(vminv)"), "ib_m3": spice.printed(log, "i(vmm3)"),
        "ib_cas": spice.printed(log, "i(vmcas)"), "ib_buf": spice.printed(log, "i(vmbuf)"),
        "idac": spice.printed(log, "i(vmdac)"),
    }
    for name, value in currents.items():
        if value <= 0:
            raise spice.SimulationError(f"the bias block gives {value * 1e6:.2f} uA at {name}, in the wrong sense")
    return currents, spice.printed(log, "v(out)")


def admittance_deck(corner, currents, out_level):
    """Two drives of each block through large coupling capacitors, ports as ideal sources."""
    drives = """* drives: core RFIN and OUT, buffer IN and RFOUT
VA1 a1 0 dc 0 ac 1
CA1 a1 rfin 1u
VA2 a2 0 dc 0 ac 0
CA2 a2 out 1u
VB1 b1 0 dc 0 ac 1
CB1 b1 in 1u
VB2 b2 0 dc 0 ac 0
CB2 b2 rfout 1u
"""
    body = f"""ac {FIT_SWEEP}
write drive1.raw v(rfin) v(out) i(va1) i(va2) v(in) v(rfout) i(vb1) i(vb2)
alter VA1 ac = 0
alter VA2 ac = 1
alter VB1 ac = 0
alter VB2 ac = 1
ac {FIT_SWEEP}
write drive2.raw v(rfin) v(out) i(va1) i(va2) v(in) v(rfout) i(vb1) i(vb2)"""
    return f"""ARONA model: core and buffer admittances
{corner.includes()}{blocks_alone(corner, currents, out_level)}{drives}{control(body)}"""


def noise_deck(corner, currents, out_level, buffer_input):
    """Core noise from the bench source at each resistance, OUT loaded by the buffer's input
    capacitance; buffer noise from an ideal source."""
    runs = []
    for index, resistance in enumerate(NOISE_RESISTANCES):
        runs.append(f"""alter RS1 = {resistance}
ac {NOISE_SWEEP}
write gain{index}.raw v(out)
noise v(out) VS1 {NOISE_SWEEP}
setplot previous
write core{index}.raw inoise_spectrum""")
    runs.append(f"""noise v(rfout) VB {NOISE_SWEEP}
setplot previous
write buffer.raw inoise_spectrum""")
    return f"""ARONA model: core and buffer noise
{corner.includes()}{blocks_alone(corner, currents, out_level)}
* core source at 290 K through the bench port
VS1 src1 0 dc 0 ac 1
RS1 src1 p1 50 dtemp={T0_CELSIUS - corner.temp:.4g}
CB1 p1 rfin {bench.DC_BLOCK:g}
CPAD rfin 0 {bench.PAD:g}
COUT out 0 {buffer_input:.6g}

* buffer from an ideal source, noiseless 50 ohm load
VB b1 0 dc 0 ac 1
CB b1 in 1u
CBL rfout p2 1n
RBL p2 0 50 noisy=0
{control(chr(10).join(runs))}"""


def drive(plot, names):
    return [spice.vector(plot, name) for name in names]


def block_fit(corner, code):
    """Fit the model from the core and the buffer alone at the calibrated code."""
    print(f"bias point of the core and the buffer at {corner.name}, code {code}", flush=True)
    currents, out_level = bias_point(corner, code)
    print("bias currents: " + ", ".join(f"{name} {value * 1e6:.2f} uA" for name, value in currents.items()), flush=True)

    print(f"core and buffer admittances at {corner.name}", flush=True)
    folder = corner.folder / "admittance"
    spice.run(admittance_deck(corner, currents, out_level), folder, "admittance")
    plots = [spice.read_raw(folder / name)[0] for name in ("drive1.raw", "drive2.raw")]
    frequency = spice.vector(plots[0], "frequency").real
    y_core = model.admittance(*(drive(plot, ["v(rfin)", "v(out)", "i(va1)", "i(va2)"]) for plot in plots))
    y_buffer = model.admittance(*(drive(plot, ["v(in)", "v(rfout)", "i(vb1)", "i(vb2)"]) for plot in plots))
    # ngspice gives a source's current from + to -, out of the port
    y_core, y_buffer = -y_core, -y_buffer
    buffer_input = model.fit_shunt(frequency, y_buffer[:, 0, 0], 0.1e9, 1.6e9)[1]

    print(f"core and buffer noise at {corner.name}", flush=True)
    folder = corner.folder / "block_noise"
    spice.run(noise_deck(corner, currents, out_level, buffer_input), folder, "block_noise")
    buffer_noise = spice.vector(spice.read_raw(folder / "buffer.raw")[0], "inoise_spectrum").real
    densities = []
    for index, _ in enumerate(NOISE_RESISTANCES):
        noise_plot = spice.read_raw(folder / f"core{index}.raw")[0]
        noise_frequency = spice.vector(noise_plot, "frequency").real
        core = spice.vector(noise_plot, "inoise_spectrum").real
        gain = np.abs(spice.vector(spice.read_raw(folder / f"gain{index}.raw")[0], "v(out)"))
        densities.append(np.sqrt(core ** 2 + (buffer_noise / gain) ** 2))

    parameters = model.fit(frequency, y_core, y_buffer, noise_frequency, list(NOISE_RESISTANCES), densities,
                           bench.DC_BLOCK, bench.PAD)
    return parameters, currents


def port_figures(folder):
    frequency, network, figure = bench.port_results(folder)
    return frequency, measure.db20(network.s[:, 1, 0]), measure.db20(network.s[:, 0, 0]), figure


def at(frequency, values, where):
    index = int(np.argmin(np.abs(frequency - where)))
    if abs(frequency[index] - where) > 1e-6 * where:
        raise measure.MeasurementError(f"no point at {where:g} Hz")
    return float(values[index])


def run(corner):
    if not OSDI.is_file():
        raise spice.SimulationError(f"{OSDI} is missing: run make first")
    code, _ = bench.calibrate(corner)
    parameters, currents = block_fit(corner, code)
    print(parameters.model_card(), flush=True)
    (corner.folder / "parameters.json").write_text(json.dumps(
        {"corner": corner.name, "temp": corner.temp, "code": code, "parameters": parameters.__dict__,
         "currents": currents}, indent=1))

    print(f"whole RF path at {corner.name}, code {code}", flush=True)
    spice.run(bench.port_bench(corner, bench.rf_path(corner, code), NOISE_SWEEP), corner.folder / "path", "path")
    print(f"Verilog-A model at {corner.name}", flush=True)
    device = parameters.model_card() + "\nNLNA pad rfout arona_lna_fit\n"
    spice.run(bench.port_bench(corner, device, NOISE_SWEEP, osdi=OSDI), corner.folder / "model", "model")

    path = port_figures(corner.folder / "path")
    fitted = port_figures(corner.folder / "model")
    frequency = path[0]
    figures = {
        "s21_error_db": abs(at(frequency, fitted[1], 0.9e9) - at(frequency, path[1], 0.9e9)),
        "s21_path_db": at(frequency, path[1], 0.9e9),
        "s21_model_db": at(frequency, fitted[1], 0.9e9),
    }
    for where in COMPARED:
        name = f"{where / 1e9:.1f}".replace(".", "g")
        figures[f"s11_error_{name}_db"] = at(frequency, fitted[2], where) - at(frequency, path[2], where)
        figures[f"nf_error_{name}_db"] = at(frequency, fitted[3], where) - at(frequency, path[3], where)
    return figures | parameters.figures() | {"code": code}


if __name__ == "__main__":
    bench.main(run)
