# ARONA

ARONA is an inductorless wideband low-noise amplifier for the shared receive input of a multistandard radio SoC, built as a SKY130 hard block. It covers 0.1 to 1.6 GHz from a single-ended 50 ohm port, cancels the noise of its matching device, and trims its own input match at power-up. It runs from the 1.62 to 1.98 V supply that the die's digital logic shares, from -40 to 85 C.

A cascode common-gate stage (M1, M1c) sets the input resistance to about 1/gm1 and drives a 300 ohm poly load R1. A current-reuse CMOS inverter (M2n, M2p) senses the input node through MIM coupling capacitors, and a PMOS transconductor (M3) senses M1's drain. Their currents sum in one load RL, which returns to VSS through a 120 pF capacitor so that it carries no DC. M1's channel noise appears in antiphase at its source and drain, so it cancels at the output once gm3·R1 matches gm2·Rs. A source follower drives the 50 ohm output.

At enable, a 5-bit successive-approximation search sets the current DAC that biases M1. It compares a 1:40 replica of the input stage with the external 2.00 kohm resistor, using a 10 uA test step and an auto-zeroed comparator, then holds the code and stops its own clock.

```
 RFIN ──┬──── M1 (CG) ── M1c ── Y ──R1── VDD
        │ sink = 40·IDAC           │
        │                        Cc3 → M3 (PMOS, source on VDD)
        ├── Ccn → M2n ┐            │
        └── Ccp → M2p ┴─── OUT ────┴── RL ── CL ── VSS
              (TOP fed by M2s, CP)  │
                                  Ccb → source follower ── RFOUT
 IREF → bias (constant-gm core, mirrors) → IB_* ─┬→ core, buffer, comparator
                                                └→ DAC ─ IDAC_CORE → core sink
                                                      └ IDAC_REP → replica ─┐
 REXT ──────────────────────────────────────────────────────────────────────┴→ comparator → search (SystemVerilog) → CODE[4:0]
```

## Results

The table is the verdict of `signoff run signoff/arona.toml` as `.ci/run` made it through `make test` from a clean clone on 2026-12-23 (1,248 s of wall time on 8 cores), at the five locked corners. The run ends in `SIGNOFF PASS` for all three configurations. The core and the output buffer are simulated from their extracted layouts (Magic, capacitance only), and the bias, DAC, replica and comparator from their hand-written netlists with junction areas and estimated wire loads. Sign-off labels such a mixed run "schematic", so the Netlist column names the netlist of the core. Every figure is taken after the calibration has run on transistors at that corner.

| Row | Limit | Worst value | Worst corner | Netlist |
|---|---|---|---|---|
| S21, 0.1 to 1.6 GHz | at least 11 dB | 13.27 dB | ff_hot | extracted |
| S11, 0.1 to 1.6 GHz | at most -7 dB | -8.28 dB | ff_hot | extracted |
| NF, 0.2 to 1.6 GHz, 290 K source | at most 5.0 dB | 4.79 dB | ss_hot | extracted |
| input P1dB at 900 MHz | at least -22 dBm | -20.55 dBm | ss_cold | extracted |
| gain from VDD to RFOUT, 10 to 200 MHz | at most -10 dB | -10.82 dB | ff_cold | extracted |
| Rollett K, 10 MHz to 10 GHz | at least 1 | 17.3 | ff_cold | extracted |
| Rollett abs(Delta), 10 MHz to 10 GHz | at most 1 | 0.51 | ff_cold | extracted |
| Rin at 200 MHz after trim, whole circuit | 42.5 to 57.5 ohm | 48.4 ohm | ss_hot | extracted |
| Rin at 200 MHz after trim, 20 mismatch samples | 42.5 to 57.5 ohm | 45.2 to 50.8 ohm, mean 48.8 ohm | tt | extracted |
| gain at 900 MHz, whole circuit, typical | at least 11 dB | 17.2 dB | tt | extracted |
| gain at 900 MHz, whole circuit | at least 11 dB | 15.0 dB | ff_hot | extracted |
| power after calibration | at most 42 mW | 29.1 mW | tt | extracted |
| bias start-up from EN, first start and restart | at most 1 us | 0.87 us | ss_hot | extracted |
| search bench, failed checks | 0 | 0 | RTL | Icarus |
| outputs unknown after reset | 0 | 0 | RTL | Icarus |
| model against transistors, S21 at 900 MHz | at most 1 dB | 0.18 dB | ss_hot | model against extracted |
| routed search, DRC and antenna violations | 0 | 0 | slow and fast | OpenROAD |
| routed search, setup slack with 5% derate | at least 0 ns | 47.6 ns | slow and fast | OpenROAD |
| routed search, hold slack with 5% derate | at least 0 ns | 0.19 ns | slow and fast | OpenROAD |
| stretch: S11 | at most -10 dB | -8.28 dB (missed) | ff_hot | extracted |
| stretch: NF | at most 4.5 dB | 4.79 dB (missed) | ss_hot | extracted |

The calibrated codes were 15, 26, 8, 7 and 24 at tt, ss_hot, ss_cold, ff_cold and ff_hot, out of 0 to 31. Before calibration, at the reset code 16, the worst S11 over the band is -8.8, -9.1, -8.7, -8.1 and -8.4 dB at the same corners (`s11_reset_max_db` of the `sparams` bench).

The drawn blocks pass on their own in the same run:

| Configuration | DRC (KLayout and Magic) | LVS | Row | Area |
|---|---|---|---|---|
| `signoff/arona_core.toml` | 0 errors | match | voltage gain RFIN to OUT at 900 MHz, at least 17.6 dB: 19.1 dB at ff_hot | 75,544 um^2 |
| `signoff/arona_buffer.toml` | 0 errors | match | gain into 50 ohm, at least -4.15 dB: -3.38 dB at ss_hot | 4,467 um^2 |

The four planted faults are caught: the bias start-up kick driven by the enable complement fails the start-up row, TEST raised on the edge where AZ falls fails the search bench, the wire load on OUT typed in picofarads fails the model row, and M2p's well drawn up to the VDD ring fails LVS of the core.

The user guide, with the results at every corner, the model's parameters and the Touchstone files, is `doc/datasheet.rst`.

![S21, S11 and NF at every corner](doc/rf_corners.png)

![Power-up calibration at tt](doc/calibration_tt.png)

Both plots are made by `doc/plots.py` from the sign-off run's output (`make plots`, extracted core and buffer); it also writes the compression and supply plots of the datasheet. The layouts below are rendered from the GDS by `layout/png.py` (`make layout-png`).

![Core layout](doc/core_layout.png)

![Buffer layout](doc/buffer_layout.png)

The crossings, the mismatch runs at ss_hot and ff_hot, the noise shares by device and the CPU time of each bench are recorded in `doc/design_notes.rst`. What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints: only the differential output for a following mixer.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with digital logic |
| RFIN | input | 50 ohm single-ended, through an external DC block (the benches use 1 nF and 150 fF of pad) |
| RFOUT | output | source follower, about 0.3 V DC, into 50 ohm through an external DC block |
| IREF | input | 10 uA reference current flowing into the pin |
| REXT | analog | external 2.00 kohm 0.1% resistor to VSS |
| CLK | input | 10 MHz clock, 1.8 V CMOS |
| EN | input | active high; low powers every bias down and resets the search |
| CAL_DONE | output | high while the trimmed code is held |

EN is the only reset of the search, so it must be held low while VDD ramps. After EN rises the search waits 16 clock cycles for the biases, takes four cycles for each of its five bits, raises CAL_DONE 38 cycles after EN (3.8 us at 10 MHz) and then gates its own clock.

## Running it

You need the project's sign-off tool `signoff`, ngspice 45 with XSPICE and d_cosim, OpenVAF for the Verilog-A model, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the search's layout, GNU make, the SKY130 kit under `$PDK_ROOT`, Magic, netgen and KLayout for the drawn blocks, and Python 3 with numpy, scipy, scikit-rf, pytest and klayout (`.ci/run` installs the Python packages; `doc/plots.py` and `model/records.py` also need matplotlib). Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the open list.

Run the whole circuit at the typical corner and print its figures (power-up, calibration through d_cosim, Rin at 200 MHz, gain at 900 MHz, power and code):

```
make typical
```

Run the tests: the measurement tests in pytest, then the whole sign-off at every corner:

```
make test
```

While you design, `signoff sim signoff/arona.toml BENCH --corner tt` runs one bench at one corner, and `make blocks` runs every block bench in `benches/blocks/` at tt on the schematics. `make layout` draws the core and buffer into `build/gds/`, `flow/run.sh` takes the search through OpenROAD into `build/flow/`, and `make crossings`, `make mismatch`, `make noise-shares` and `make touchstone` run the studies that CI leaves out. `make touchstone` fits the model at every corner and writes `build/arona_CORNER.s2p`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: core, buffer, bias, DAC, replica, comparator, and the top level that wires them |
| `layout/` | the layout scripts of the core and buffer, their few drawing functions, and the PNG renderer |
| `rtl/` | the search (`arona_sar.sv`) and its d_cosim wrapper |
| `flow/` | the OpenROAD flow script of the search, its configuration and SDC |
| `model/` | the Verilog-A model and the script of its records and Touchstone files |
| `benches/` | sign-off benches; `benches/blocks/` holds one bench for each block |
| `python/arona/` | ngspice runner, ASCII raw reader, RF measurements and the model fit |
| `tests/` | pytest tests of the measurements, their inputs in `tests/cases/`, and the Icarus benches in `tests/logic/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review table, design notes and plots |
