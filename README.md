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

The tables are the verdict of `signoff run signoff/arona.toml` as `.ci/run` made it through `make test` from a clean clone of commit 39d28ce on 2026-12-25 (1,561 s of wall time on 8 cores), at the five locked corners. The run ends in `SIGNOFF PASS` for all eight configurations. All seven analog blocks (core, output buffer, balun, bias block, DAC, replica and comparator) are simulated from their extracted layouts (Magic, capacitance only), and so are the kit's buffer cells between the search and the analog blocks. Input P1dB is the exception: the specification names the schematic transient, so the `compression` bench judges the blocks' hand-written netlists, on the code that the search reached on the extracted blocks, and a row of the project's own holds the extracted blocks to the same limit in the single-ended mode. The sign-off's table reads "met" for every row, because every bench lists the drawn blocks; the Netlist column below says which netlist each figure comes from. The wires between the blocks are still estimated capacitors (`arona_wires` in `spice/arona_top.spice`), because the blocks are not yet assembled into one top cell. Every figure is taken after the calibration has run on transistors at that corner; the differential figures are a second analysis with DIFF high on the same code.

Single-ended mode (DIFF low), the specification's rows:

| Row | Limit | Worst value | Worst corner | Netlist |
|---|---|---|---|---|
| S21, 0.1 to 1.6 GHz | at least 11 dB | 13.24 dB | ff_hot | extracted |
| S11, 0.1 to 1.6 GHz | at most -7 dB | -7.98 dB | ff_hot | extracted |
| NF, 0.2 to 1.6 GHz, 290 K source | at most 5.0 dB | 4.57 dB | ff_hot | extracted |
| input P1dB at 900 MHz | at least -22 dBm | -21.36 dBm | ss_hot | schematic |
| input P1dB at 900 MHz, extracted blocks | at least -22 dBm | -20.33 dBm | ss_cold | extracted |
| gain from VDD to RFOUT, 10 to 200 MHz | at most -10 dB | -12.77 dB | ss_hot | extracted |
| Rollett K, 10 MHz to 10 GHz | at least 1 | 18.2 | ff_cold | extracted |
| Rollett abs(Delta), 10 MHz to 10 GHz | at most 1 | 0.52 | ff_cold | extracted |
| Rin at 200 MHz after trim, whole circuit | 42.5 to 57.5 ohm | 48.8 ohm | ss_cold | extracted |
| Rin at 200 MHz after trim, 20 mismatch samples | 42.5 to 57.5 ohm | 46.0 to 53.4 ohm, mean 49.96 ohm | tt | extracted |
| gain at 900 MHz, whole circuit, typical | at least 11 dB | 17.4 dB | tt | extracted |
| gain at 900 MHz, whole circuit | at least 11 dB | 14.8 dB | ff_hot | extracted |
| power after calibration | at most 42 mW | 31.7 mW | tt | extracted |
| bias start-up from EN, first start and restart | at most 1 us | 0.97 us | ss_hot | extracted |
| search bench, failed checks | 0 | 0 | RTL | Icarus |
| outputs unknown after reset | 0 | 0 | RTL | Icarus |
| model against transistors, S21 at 900 MHz | at most 1 dB | 0.13 dB | ss_hot | model against extracted |
| routed search, DRC and antenna violations | 0 | 0 | slow and fast | OpenROAD |
| routed search, setup slack with 5% derate | at least 0 ns | 47.6 ns | slow and fast | OpenROAD |
| routed search, hold slack with 5% derate | at least 0 ns | 0.19 ns | slow and fast | OpenROAD |
| stretch: S11 | at most -10 dB | -7.98 dB (missed) | ff_hot | extracted |
| stretch: NF | at most 4.5 dB | 4.57 dB (missed) | ff_hot | extracted |

Differential mode (DIFF high, OUTP and OUTN each into 0.3 pF of MIM), the project's own rows:

| Row | Limit | Worst value | Worst corner | Netlist |
|---|---|---|---|---|
| voltage gain from the available source voltage to OUTP - OUTN, 0.1 to 1.6 GHz | at least 14 dB | 14.30 dB | ff_hot | extracted |
| amplitude imbalance, 0.1 to 1.6 GHz | at most 1 dB | 0.33 dB | ss_hot | extracted |
| phase error from 180 degrees, 0.1 to 1.6 GHz | at most 5 degrees | 1.43 degrees | ff_hot | extracted |
| S11, 0.1 to 1.6 GHz | at most -7 dB | -8.71 dB | ff_hot | extracted |
| NF on OUTP - OUTN, 0.2 to 1.6 GHz | at most 5.0 dB | 4.68 dB | ff_hot | extracted |
| input P1dB at 900 MHz | at least -22 dBm | -21.27 dBm | ss_cold | schematic |
| gain from VDD to OUTP - OUTN, 10 to 200 MHz | at most -10 dB | -11.76 dB | ss_hot | extracted |
| Rollett K of the mixed-mode two-port, 10 MHz to 10 GHz | at least 1 | 64.1 | ff_cold | extracted |
| Rollett abs(Delta) of the mixed-mode two-port | at most 1 | 0.61 | ss_hot | extracted |
| Rin at 200 MHz after trim, DIFF high from power-up | 42.5 to 57.5 ohm | 47.9 ohm | ss_cold | extracted |
| gain at 900 MHz to OUTP - OUTN, whole circuit | at least 14 dB | 16.5 dB | ff_hot | extracted |
| code bits that move, or CAL_DONE drops, while DIFF falls and rises | 0 | 0 | every corner | extracted |
| power after calibration, DIFF high | at most 42 mW | 34.3 mW | tt | extracted |
| stretch: S11 | at most -10 dB | -8.71 dB (missed) | ff_hot | extracted |
| stretch: NF | at most 4.5 dB | 4.68 dB (missed) | ff_hot | extracted |

The calibrated codes were 13, 22, 8, 7 and 20 at tt, ss_hot, ss_cold, ff_cold and ff_hot, out of 0 to 31, with the DAC's LSB of 16/13 uA on a 14.8 uA base. Before calibration, at the reset code 16, the worst S11 over the band is -8.3, -8.4, -8.1, -7.8 and -8.0 dB at the same corners (`s11_reset_max_db` of the `sparams` bench). With EN held low from power-up the IP draws at most 0.79 uA from VDD at tt and 8.9 uA at ff_hot, both with DIFF high (`make standby`, every block extracted).

Every drawn block passes on its own in the same run, at tt, ss_hot and ff_hot (ff_cold for the buffer):

| Configuration | DRC (KLayout and Magic) | LVS | Row | Area |
|---|---|---|---|---|
| `signoff/arona_core.toml` | 0 errors | match | voltage gain RFIN to OUT at 900 MHz, at least 17.6 dB | 75,544 um^2 |
| `signoff/arona_buffer.toml` | 0 errors | match | gain into 50 ohm, at least -4.15 dB | 4,467 um^2 |
| `signoff/arona_balun.toml` | 0 errors | match | differential gain into the mixer loads at 900 MHz, at least -2 dB | 12,206 um^2 |
| `signoff/arona_comparator.toml` | 0 errors | match | no wrong decision on +-0.3 mV after auto-zero | 7,087 um^2 |
| `signoff/arona_replica.toml` | 0 errors | match | ratio of the test currents into REXT and the replica, 1.03 within 1% | 5,004 um^2 |
| `signoff/arona_dac.toml` | 0 errors | match | DNL of IDAC_CORE over 32 codes, at most 0.5 LSB | 4,877 um^2 |
| `signoff/arona_bias.toml` | 0 errors | match | ITEST within 3% of 10 uA | 4,706 um^2 |

The five planted faults are caught: the bias start-up kick driven by the enable complement fails the start-up row, TEST raised on the edge where AZ falls fails the search bench, the wire load on OUT typed in picofarads fails the model row, M2p's well drawn up to the VDD ring fails LVS of the core, and the buffer's bias switches tied to VSS, which leave the buffer on in the differential mode, fail the differential power row. The two bias faults patch the bias block's schematic and its layout script alike, so the extracted netlist that the benches simulate carries each slip.

The user guide, with the results at every corner, the mode change, the model's parameters and the Touchstone files, is `doc/datasheet.rst`.

![S21, S11 and NF at every corner](doc/rf_corners.png)

![Differential gain, imbalance and phase error at every corner](doc/differential.png)

![Power-up calibration at tt](doc/calibration_tt.png)

The plots are made by `doc/plots.py` from the sign-off run's output (`make plots`, every block extracted); it also writes the compression plot of the datasheet, which shows the schematic and the extracted blocks, and its supply plot. The layouts below are rendered from the GDS by `layout/png.py` (`make layout-png`).

![Core layout](doc/core_layout.png)

![Buffer layout](doc/buffer_layout.png)

![Replica, comparator, DAC, bias block and balun](doc/blocks_layout.png)

The core's margin work (three recorded attempts), the balun's hand budget, the failures met while drawing the blocks, the crossings, the mismatch runs at ss_hot, ff_hot and ff_cold, the standby currents, the noise shares by device and the CPU time of each bench are recorded in `doc/design_notes.rst`. What is not built yet is listed, with its reason, in `signoff/pending`, which CI prints: the assembled top level with its LEF and measured wires, and the model's linearity and calibration records.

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

You need the project's sign-off tool `signoff`, ngspice 45 with XSPICE and d_cosim, OpenVAF for the Verilog-A model, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the search's layout, GNU make, the SKY130 kit under `$PDK_ROOT`, Magic, netgen and KLayout for the drawn blocks, and Python 3 with the packages of `requirements.txt` (numpy, scipy, scikit-rf, pytest, klayout and matplotlib, at the versions that CI runs). `make python-packages` installs them, and `make typical`, `make test` and the studies run it first, so each command does its own set-up on a fresh machine. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the open list.

Run the whole circuit at the typical corner and print its figures (power-up with DIFF high, calibration through d_cosim, then Rin at 200 MHz, gain at 900 MHz and power in both modes, the code, and whether the code and CAL_DONE held through DIFF falling and rising):

```
make typical
```

Run the tests: the measurement tests in pytest, then the whole sign-off at every corner:

```
make test
```

While you design, `signoff sim signoff/arona.toml BENCH --corner tt` runs one bench at one corner, and `make blocks` runs every block bench in `benches/blocks/` at tt on the schematics (the decks find the kit through `$PDK_ROOT`). `make layout` draws the seven analog blocks into `build/gds/`, `flow/run.sh` takes the search through OpenROAD into `build/flow/`, and `make crossings`, `make mismatch`, `make noise-shares`, `make standby` and `make touchstone` run the studies that CI leaves out. `make touchstone` fits the model at every corner and writes `build/arona_CORNER.s2p`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: core, buffer, balun, bias, DAC, replica, comparator, and the top level that wires them |
| `layout/` | one layout script for each of the seven analog blocks, their few drawing functions, and the PNG renderer |
| `rtl/` | the search (`arona_sar.sv`) and its d_cosim wrapper |
| `flow/` | the OpenROAD flow script of the search, its configuration and SDC |
| `model/` | the Verilog-A model and the script of its records and Touchstone files |
| `benches/` | sign-off benches; `benches/blocks/` holds one bench for each block |
| `python/arona/` | ngspice runner, ASCII raw reader, RF measurements and the model fit |
| `tests/` | pytest tests of the measurements, their inputs in `tests/cases/`, and the Icarus benches in `tests/logic/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review table, design notes and plots |
