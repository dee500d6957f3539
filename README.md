# ARONA

ARONA is an inductorless wideband low-noise amplifier for the shared receive input of a multistandard radio SoC, built as a SKY130 hard block. It covers 0.1 to 1.6 GHz from a single-ended 50 ohm port, cancels the noise of its matching device, and trims its own input match at power-up. It drives either a single-ended 50 ohm output or, with DIFF high, a differential pair for a following on-chip mixer. It runs from the 1.62 to 1.98 V supply that the die's digital logic shares, from -40 to 85 C.

A cascode common-gate stage (M1, M1c) sets the input resistance to about 1/gm1 and drives a 300 ohm poly load R1. A current-reuse CMOS inverter (M2n, M2p) senses the input node through MIM coupling capacitors, and a PMOS transconductor (M3) senses M1's drain. Their currents sum in one load RL, which returns to VSS through a 120 pF capacitor so that it carries no DC. M1's channel noise appears in antiphase at its source and drain, so it cancels at the output once gm3·R1 matches gm2·Rs. A 0.1 pF capacitor steers VDD ripple into M2n's gate, where it cancels the ripple that the drains of M3 and M2s push into OUT. With DIFF low a source follower drives RFOUT into 50 ohm; with DIFF high the follower is off and a PMOS split-load stage, the balun, drives OUTP and OUTN.

At enable, a 5-bit successive-approximation search sets the current DAC that biases M1. It compares a 1:40 replica of the input stage with the external 2.00 kohm resistor, using a 10 uA test step and an auto-zeroed comparator, then holds the code and stops its own clock.

```
 RFIN ──┬──── M1 (CG) ── M1c ── Y ──R1── VDD
        │ sink = 40·IDAC           │
        │                        Cc3 → M3 (PMOS, source on VDD)
        ├── Ccn → M2n ┐ (Ck from VDD)
        └── Ccp → M2p ┴─── OUT ────┴── RL ── CL ── VSS
              (TOP fed by M2s, CP)  ├── Ccb → source follower ── RFOUT    (DIFF low)
                                    └── switch, Cc → balun ──── OUTP, OUTN (DIFF high)
 IREF → bias (constant-gm core, mirrors) → IB_* ─┬→ core, buffer, balun, comparator
                                                └→ DAC ─ IDAC_CORE → core sink
                                                      └ IDAC_REP → replica ─┐
 REXT ──────────────────────────────────────────────────────────────────────┴→ comparator → search (SystemVerilog) → CODE[4:0]
```

## Results

The tables are the verdict of `signoff run signoff/arona.toml` as `.ci/run` made it through `make test` from a clean clone of commit 091e22f on 2026-12-24 (1,607 s of wall time on 8 cores), at the five locked corners. The run ends in `SIGNOFF PASS` for all three configurations. The core and the output buffer are simulated from their extracted layouts (Magic, capacitance only), and the bias block, DAC, balun, replica and comparator from their hand-written netlists with junction areas and estimated wire loads. Sign-off labels such a mixed run "schematic", so the Netlist column names the netlist of the core. Every figure is taken after the calibration has run on transistors at that corner; the differential figures are a second analysis with DIFF high on the same code.

Single-ended mode (DIFF low), the specification's rows:

| Row | Limit | Worst value | Worst corner | Netlist |
|---|---|---|---|---|
| S21, 0.1 to 1.6 GHz | at least 11 dB | 13.52 dB | ff_hot | extracted |
| S11, 0.1 to 1.6 GHz | at most -7 dB | -7.92 dB | ff_hot | extracted |
| NF, 0.2 to 1.6 GHz, 290 K source | at most 5.0 dB | 4.55 dB | ff_hot | extracted |
| input P1dB at 900 MHz | at least -22 dBm | -20.02 dBm | ss_cold | extracted |
| gain from VDD to RFOUT, 10 to 200 MHz | at most -10 dB | -12.83 dB | ff_hot | extracted |
| Rollett K, 10 MHz to 10 GHz | at least 1 | 17.5 | ff_cold | extracted |
| Rollett abs(Delta), 10 MHz to 10 GHz | at most 1 | 0.52 | ff_cold | extracted |
| Rin at 200 MHz after trim, whole circuit | 42.5 to 57.5 ohm | 48.7 ohm | ss_hot | extracted |
| Rin at 200 MHz after trim, 20 mismatch samples | 42.5 to 57.5 ohm | 45.9 to 52.1 ohm, mean 49.1 ohm | tt | extracted |
| gain at 900 MHz, whole circuit, typical | at least 11 dB | 17.4 dB | tt | extracted |
| gain at 900 MHz, whole circuit | at least 11 dB | 15.1 dB | ff_hot | extracted |
| power after calibration | at most 42 mW | 31.5 mW | tt | extracted |
| bias start-up from EN, first start and restart | at most 1 us | 0.90 us | ss_hot | extracted |
| search bench, failed checks | 0 | 0 | RTL | Icarus |
| outputs unknown after reset | 0 | 0 | RTL | Icarus |
| model against transistors, S21 at 900 MHz | at most 1 dB | 0.53 dB | ss_hot | model against extracted |
| routed search, DRC and antenna violations | 0 | 0 | slow and fast | OpenROAD |
| routed search, setup slack with 5% derate | at least 0 ns | 47.6 ns | slow and fast | OpenROAD |
| routed search, hold slack with 5% derate | at least 0 ns | 0.19 ns | slow and fast | OpenROAD |
| stretch: S11 | at most -10 dB | -7.92 dB (missed) | ff_hot | extracted |
| stretch: NF | at most 4.5 dB | 4.55 dB (missed) | ff_hot | extracted |

Differential mode (DIFF high, OUTP and OUTN each into 0.3 pF of MIM), the project's own rows:

| Row | Limit | Worst value | Worst corner | Netlist |
|---|---|---|---|---|
| voltage gain from the available source voltage to OUTP - OUTN, 0.1 to 1.6 GHz | at least 14 dB | 14.64 dB | ff_hot | extracted core, balun schematic |
| amplitude imbalance, 0.1 to 1.6 GHz | at most 1 dB | 0.30 dB | ss_hot | same |
| phase error from 180 degrees, 0.1 to 1.6 GHz | at most 5 degrees | 1.79 degrees | ss_hot | same |
| S11, 0.1 to 1.6 GHz | at most -7 dB | -8.55 dB | ff_hot | same |
| NF on OUTP - OUTN, 0.2 to 1.6 GHz | at most 5.0 dB | 4.68 dB | ff_hot | same |
| input P1dB at 900 MHz | at least -22 dBm | -20.35 dBm | ss_cold | same |
| gain from VDD to OUTP - OUTN, 10 to 200 MHz | at most -10 dB | -11.94 dB | ss_hot | same |
| Rollett K of the mixed-mode two-port, 10 MHz to 10 GHz | at least 1 | 56.7 | ff_cold | same |
| Rollett abs(Delta) of the mixed-mode two-port | at most 1 | 0.57 | ss_hot | same |
| Rin at 200 MHz after trim, DIFF high from power-up | 42.5 to 57.5 ohm | 47.9 ohm | ss_cold | same |
| gain at 900 MHz to OUTP - OUTN, whole circuit | at least 14 dB | 16.7 dB | ff_hot | same |
| code bits that move, or CAL_DONE drops, while DIFF falls and rises | 0 | 0 | every corner | same |
| power after calibration, DIFF high | at most 42 mW | 34.3 mW | tt | same |
| stretch: S11 | at most -10 dB | -8.55 dB (missed) | ff_hot | same |
| stretch: NF | at most 4.5 dB | 4.68 dB (missed) | ff_hot | same |

The calibrated codes were 13, 23, 8, 7 and 21 at tt, ss_hot, ss_cold, ff_cold and ff_hot, out of 0 to 31, with the DAC's LSB of 16/13 uA on a 14.8 uA base. Before calibration, at the reset code 16, the worst S11 over the band is -8.2, -8.4, -8.1, -7.8 and -8.0 dB at the same corners (`s11_reset_max_db` of the `sparams` bench).

The drawn blocks pass on their own in the same run:

| Configuration | DRC (KLayout and Magic) | LVS | Row | Area |
|---|---|---|---|---|
| `signoff/arona_core.toml` | 0 errors | match | voltage gain RFIN to OUT at 900 MHz, at least 17.6 dB: 18.96 dB at ff_hot | 75,544 um^2 |
| `signoff/arona_buffer.toml` | 0 errors | match | gain into 50 ohm, at least -4.15 dB: -3.15 dB at ss_hot | 4,467 um^2 |

The five planted faults are caught: the bias start-up kick driven by the enable complement fails the start-up row, TEST raised on the edge where AZ falls fails the search bench, the wire load on OUT typed in picofarads fails the model row, M2p's well drawn up to the VDD ring fails LVS of the core, and the buffer's bias switches tied to VSS, which leave the buffer on in the differential mode, fail the differential power row.

The user guide, with the results at every corner, the mode change, the model's parameters and the Touchstone files, is `doc/datasheet.rst`.

![S21, S11 and NF at every corner](doc/rf_corners.png)

![Differential gain, imbalance and phase error at every corner](doc/differential.png)

![Power-up calibration at tt](doc/calibration_tt.png)

The plots are made by `doc/plots.py` from the sign-off run's output (`make plots`, extracted core and buffer); it also writes the compression and supply plots of the datasheet. The layouts below are rendered from the GDS by `layout/png.py` (`make layout-png`).

![Core layout](doc/core_layout.png)

![Buffer layout](doc/buffer_layout.png)

The core's margin work (three recorded attempts), the balun's hand budget, the crossings, the mismatch runs at ss_hot, ff_hot and ff_cold, the noise shares by device and the CPU time of each bench are recorded in `doc/design_notes.rst`. What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints: the balun's layout.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with digital logic |
| RFIN | input | 50 ohm single-ended, through an external DC block (the benches use 1 nF and 150 fF of pad) |
| RFOUT | output | source follower, about 0.45 V DC, into 50 ohm through an external DC block; driven while DIFF is low |
| OUTP, OUTN | output | differential output for a following mixer, driven while DIFF is high; OUTP sits near 1.4 to 1.8 V and OUTN near 0.2 V, so the mixer's input must be AC-coupled |
| IREF | input | 10 uA reference current flowing into the pin |
| REXT | analog | external 2.00 kohm 0.1% resistor to VSS |
| CLK | input | 10 MHz clock, 1.8 V CMOS |
| EN | input | active high; low powers every bias down and resets the search |
| DIFF | input | 1.8 V CMOS; high selects OUTP and OUTN, low selects RFOUT |
| CAL_DONE | output | high while the trimmed code is held |

EN is the only reset of the search, so it must be held low while VDD ramps. After EN rises the search waits 16 clock cycles for the biases, takes four cycles for each of its five bits, raises CAL_DONE 38 cycles after EN (3.8 us at 10 MHz) and then gates its own clock. DIFF may be set before power-up or changed at any time after CAL_DONE: a mode change keeps the code and CAL_DONE and needs no calibration. Allow 1 us after DIFF falls before RFOUT is used, while the follower's bias comes back.

## Running it

You need the project's sign-off tool `signoff`, ngspice 45 with XSPICE and d_cosim, OpenVAF for the Verilog-A model, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the search's layout, GNU make, the SKY130 kit under `$PDK_ROOT`, Magic, netgen and KLayout for the drawn blocks, and Python 3 with numpy, scipy, scikit-rf, pytest and klayout (`.ci/run` installs the Python packages; `doc/plots.py` and `model/records.py` also need matplotlib). Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the open list.

Run the whole circuit at the typical corner and print its figures (power-up with DIFF high, calibration through d_cosim, then Rin at 200 MHz, gain at 900 MHz and power in both modes, the code, and whether the code and CAL_DONE held through DIFF falling and rising):

```
make typical
```

Run the tests: the measurement tests in pytest, then the whole sign-off at every corner:

```
make test
```

While you design, `signoff sim signoff/arona.toml BENCH --corner tt` runs one bench at one corner, and `make blocks` runs every block bench in `benches/blocks/` at tt on the schematics (the decks find the kit through `$PDK_ROOT`). `make layout` draws the core and buffer into `build/gds/`, `flow/run.sh` takes the search through OpenROAD into `build/flow/`, and `make crossings`, `make mismatch`, `make noise-shares` and `make touchstone` run the studies that CI leaves out. `make touchstone` fits the model at every corner and writes `build/arona_CORNER.s2p`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: core, buffer, balun, bias, DAC, replica, comparator, and the top level that wires them |
| `layout/` | the layout scripts of the core and buffer, their few drawing functions, and the PNG renderer |
| `rtl/` | the search (`arona_sar.sv`) and its d_cosim wrapper |
| `flow/` | the OpenROAD flow script of the search, its configuration and SDC |
| `model/` | the Verilog-A model and the script of its records and Touchstone files |
| `benches/` | sign-off benches; `benches/blocks/` holds one bench for each block |
| `python/arona/` | ngspice runner, ASCII raw reader, RF measurements and the model fit |
| `tests/` | pytest tests of the measurements, their inputs in `tests/cases/`, and the Icarus benches in `tests/logic/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review table, design notes and plots |
