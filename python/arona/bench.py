"""Shared parts of the command benches: corner, calibration and the RF path"""

import os
import re
import sys
from pathlib import Path

from . import measure, spice

ROOT = Path(__file__).resolve().parents[2]
VVP = ROOT / "build" / "arona_sar_cosim.vvp"
CODE_BITS = 5
RESET_CODE = 16
SCHEMATICS = [ROOT / "spice" / f"arona_{block}.spice"
              for block in ("bias", "dac", "core", "buffer", "balun", "replica", "comparator")]


class Corner:
    """What sign-off passes to a command bench, read from its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise spice.SimulationError(f"run this bench through signoff: {', '.join(missing)} not set")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.name = os.environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise spice.SimulationError(f"{path}: missing")

    def includes(self, schematic=False):
        """The models, then the extracted netlist of the blocks or, with schematic, their hand-written subcircuits."""
        if not schematic:
            return f'.include "{self.header}"\n.include "{self.netlist}"\n'
        for path in SCHEMATICS:
            if not path.is_file():
                raise spice.SimulationError(f"{path}: missing")
        return f'.include "{self.header}"\n' + "".join(f'.include "{path}"\n' for path in SCHEMATICS)


def top_level(folder):
    """The top netlist, with the search's compiled model linked into the run folder.

    ngspice lowers the case of a sim_args path, so the model is reached by a short link.
    """
    if not VVP.is_file():
        raise spice.SimulationError(f"{VVP} is missing: run make first")
    link = Path(folder) / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    text = (ROOT / "spice" / "arona_top.spice").read_text()
    text, count = re.subn(r'sim_args=\["\$ROOT/build/arona_sar_cosim\.vvp"\]', 'sim_args=["./cosim.vvp"]', text)
    if count != 1:
        raise spice.SimulationError("spice/arona_top.spice: no d_cosim model with the compiled search")
    path = Path(folder) / "arona_top.spice"
    path.write_text(text)
    return path


TOP = ROOT / "spice" / "arona_top.spice"
DC_BLOCK, PAD = 1e-9, 150e-15
WIRES = ("XWIRES 0 vrep vext out ib_inv ib_m3 ib_cas ib_buf ib_bal ib_dac ib_rep ib_cmp itest idac_core idac_rep outp outn "
         "arona_wires")

# The following mixer's input, 0.3 pF of MIM to VSS on each output
MIXER = """* mixer input on each output
XCMIXP outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCMIXN outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
"""

PORTS = f"""* ports: 50 ohm, DC block, pad
RS1 src1 p1 50
CB1 p1 pad {DC_BLOCK:g}
CPAD pad 0 {PAD:g}
CB2 rfout p2 {DC_BLOCK:g}
RS2 p2 src2 50
"""

# 50 ohm ports on the differential outputs, for the three-port run
OUTPUT_PORTS = f"""* ports: 50 ohm on OUTP and OUTN through DC blocks
CBP outp pp {DC_BLOCK:g}
RSP pp srcp 50
CBN outn pn {DC_BLOCK:g}
RSN pn srcn 50
"""

BENCH_PINS = """* reference current and resistor
IIREF vdd iref 10u
RREXT rext 0 2k
"""


def calibration_deck(corner, top):
    """Whole circuit from a VDD ramp with EN low, through the search to CAL_DONE."""
    return f"""ARONA calibration
{corner.includes()}.include "{top}"

* supply ramp with EN low
VDD vdd 0 pwl(0 0 200n {corner.vdd})
VEN en_src 0 pwl(0 0 400n 0 401n {corner.vdd})
REN en_src en 50
VCLK clk_src 0 pulse(0 {corner.vdd} 50n 200p 200p 49.8n 100n)
RCLK clk_src clk 50

{PORTS}VS1 src1 0 0
VS2 src2 0 0
{BENCH_PINS}
* device under test
XTOP vdd 0 pad rfout outp outn iref rext clk en 0 cal_done arona_top
CDONE cal_done 0 10f
{MIXER}
.tran 0.2n 4.6u 0 2n
.meas tran cal_done_s when v(cal_done)={corner.vdd / 2} rise=1
{"".join(f".meas tran code{bit}_v find v(xtop.code{bit}) at=4.55u{chr(10)}" for bit in range(CODE_BITS))}.meas tran vrep_v find v(xtop.vrep) at=4.55u
.control
set num_threads=1
run
quit
.endc
.end
"""


def code_from_log(log, vdd):
    """The code from the printed levels code0_v to code4_v; a level near VDD/2 is an error."""
    code = 0
    for bit in range(CODE_BITS):
        level = spice.printed(log, f"code{bit}_v")
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise spice.SimulationError(f"code bit {bit} sits at {level:.3f} V, neither low nor high")
        code |= (level > vdd / 2) << bit
    return code


def calibrate(corner):
    """Run the search on transistors at this corner and return its code and CAL_DONE time."""
    folder = corner.folder / "calibration"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"calibration at {corner.name}: VDD ramp, EN, search through d_cosim", flush=True)
    log = spice.run(calibration_deck(corner, top_level(folder)), folder, "calibration")
    done = spice.printed(log, "cal_done_s")
    code = code_from_log(log, corner.vdd)
    print(f"calibration at {corner.name}: code {code}, CAL_DONE at {done * 1e6:.3f} us", flush=True)
    return code, done


def run_calibrated(corner, name, what, make_deck):
    """Calibrate at this corner, then run the deck that make_deck(code) writes; return the code and its folder."""
    code, _ = calibrate(corner)
    folder = corner.folder / name
    print(f"{what} at {corner.name}, code {code}", flush=True)
    spice.run(make_deck(code), folder, name)
    return code, folder


def rf_path(corner, code, supply="vdd", diff=False):
    """Bias, DAC, core, buffer and balun, with the calibrated code as five DC levels and DIFF low or high.

    DIFF is a source of its own (VDIFF), so a deck can also alter it between analyses.
    """
    levels = "".join(f"VCODE{bit} code{bit} {supply if code >> bit & 1 else 0} 0\n" for bit in range(CODE_BITS))
    return f"""* calibrated code as DC levels, a high bit on the supply as a logic driver would hold it
{levels}VEN en {supply} 0
VDIFF diff 0 {corner.vdd if diff else 0}
{BENCH_PINS}
* RF path on transistors
XBIAS {supply} 0 iref en diff ib_inv ib_m3 ib_cas ib_buf ib_bal ib_dac ib_rep ib_cmp itest arona_bias
XDAC {supply} 0 ib_dac code0 code1 code2 code3 code4 idac_core idac_rep arona_dac
XCORE {supply} 0 pad out idac_core ib_inv ib_m3 ib_cas arona_core
XBUF {supply} 0 out rfout ib_buf arona_buffer
XBAL {supply} 0 out outp outn ib_bal diff en arona_balun
{MIXER}* bias loads that the RF path leaves open
XLREP {supply} 0 idac_rep ib_rep itest 0 rext vrep vext arona_replica
XLCMP {supply} 0 vrep vext 0 0 ib_cmp cmp arona_comparator
* wires between the blocks, as in the top level
.include "{TOP}"
{WIRES}
"""


def run_differential(corner, code, what, deck):
    """Run a bench's DIFF high deck on the code of its one calibration; return the run's folder."""
    folder = corner.folder / "differential"
    print(f"{what} at {corner.name}, DIFF high, code {code}", flush=True)
    spice.run(deck, folder, "differential")
    return folder


def with_diff_high(text, corner, code, *replacements):
    """A deck of the RF path rewritten with DIFF high, and each (old, new) pair replaced exactly once."""
    for old, new in ((rf_path(corner, code), rf_path(corner, code, diff=True)), *replacements):
        if text.count(old) != 1:
            raise spice.SimulationError(f"the deck holds {text.count(old)} copies of {old.splitlines()[0][:40]!r}, not one")
        text = text.replace(old, new)
    return text


def port_bench(corner, device, sweep, osdi=None, pad=True):
    """The 50 ohm ports around a device at rfin/pad and rfout: two .ac drives, then .noise
    with the source at 290 K and a noiseless load. Without pad, the ports meet the device's
    pins directly, with neither DC blocks nor pad."""
    offset = measure.T0 - 273.15 - corner.temp
    ports = f"""* ports: 50 ohm at 290 K, DC block, pad
RS1 src1 p1 50 dtemp={offset:.4g}
CB1 p1 pad {DC_BLOCK:g}
CPAD pad 0 {PAD:g}
CB2 rfout p2 {DC_BLOCK:g}
RS2 p2 src2 50 noisy=0
""" if pad else f"""* ports: 50 ohm at 290 K on the pins
RS1 src1 pad 50 dtemp={offset:.4g}
RS2 rfout src2 50 noisy=0
Vp1 pad p1 0
Vp2 rfout p2 0
"""
    load = f"pre_osdi {osdi}\n" if osdi else ""
    return f"""ARONA port bench
{corner.includes()}
VDD vdd 0 {corner.vdd}
{device}
{ports}VS1 src1 0 dc 0 ac 1
VS2 src2 0 dc 0 ac 0

.control
{load}set num_threads=1
set filetype=ascii
ac {sweep}
write drive1.raw v(p1) v(p2)
alter VS1 ac = 0
alter VS2 ac = 1
ac {sweep}
write drive2.raw v(p1) v(p2)
alter VS1 ac = 1
alter VS2 ac = 0
noise v(p2) VS1 {sweep}
setplot previous
write noise.raw inoise_spectrum
quit
.endc
.end
"""


def two_port_results(folder):
    """Frequencies and the two-port network from the drive1.raw and drive2.raw of a run."""
    folder = Path(folder)
    first, second = (spice.read_raw(folder / name)[0] for name in ("drive1.raw", "drive2.raw"))
    frequency = spice.vector(first, "frequency").real
    network = measure.two_port(frequency, spice.vector(first, "v(p1)"), spice.vector(first, "v(p2)"),
                               spice.vector(second, "v(p1)"), spice.vector(second, "v(p2)"))
    return frequency, network


def port_results(folder):
    """Frequencies, the two-port network and NF (dB) of a port-bench run."""
    frequency, network = two_port_results(folder)
    noise = spice.read_raw(Path(folder) / "noise.raw")[0]
    return frequency, network, measure.noise_figure(spice.vector(noise, "inoise_spectrum").real)


def main(take):
    """Run a bench's take(corner), print its figures, and exit non-zero with one line on failure."""
    try:
        figures = take(Corner())
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
