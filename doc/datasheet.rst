ARONA datasheet
===============

ARONA is an inductorless wideband low-noise amplifier for SKY130. It covers
0.1 to 1.6 GHz from a single-ended 50 ohm port, cancels the noise of its
matching device, and trims its own input match at power-up. It runs from a
1.62 to 1.98 V supply that it can share with the die's digital logic, from
-40 to 85 C, and drives a 50 ohm output.

You use it as a hard block: supply it, feed it a 10 uA reference current,
a 2.00 kohm resistor and a 10 MHz clock, raise EN once the supply is up, and
wait for CAL_DONE.

Block diagram
-------------

::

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
 REXT ──────────────────────────────────────────────────────────────────────┴→ comparator → search → CODE[4:0]

A cascode common-gate stage (M1, M1c) sets the input resistance to about
1/gm1. A current-reuse inverter (M2n, M2p) senses the input node, and a PMOS
transconductor (M3) senses M1's drain. M1's channel noise appears in antiphase
at its source and drain, so it cancels where both currents meet in RL. A source
follower drives RFOUT. The 5-bit current DAC that biases M1 is set at power-up
by a successive-approximation search, which compares a 1:40 replica of the
input stage with the external resistor.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFIN
     - input
     - 50 ohm single-ended, through an external DC block
   * - RFOUT
     - output
     - source follower at about 0.3 V DC, into 50 ohm through an external DC
       block
   * - IREF
     - input
     - 10 uA reference current flowing into the pin
   * - REXT
     - analog
     - external 2.00 kohm 0.1% resistor to VSS
   * - CLK
     - input
     - 10 MHz clock, 1.8 V CMOS
   * - EN
     - input
     - active high; low powers every bias down and resets the search
   * - CAL_DONE
     - output
     - high while the trimmed code is held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Source and load
     - 50 ohm, each through a 1 nF DC block in the benches
   * - RFIN pad capacitance assumed
     - 150 fF
   * - Reference current IREF
     - 10 uA
   * - REXT
     - 2.00 kohm, 0.1%
   * - Clock
     - 10 MHz

Power-up and calibration
------------------------

Hold EN low while VDD ramps, because EN is the only reset of the search. When
EN rises, the biases start within 1 us, and the search waits 16 clock cycles
before its first decision. It then takes four cycles for each of the five
bits. In each bit the comparator auto-zeroes on the replica and REXT, AZ falls,
a 10 uA test current steps both, and the comparator decides. CAL_DONE rises 38
cycles after EN (3.8 us at 10 MHz), the code is held, and the search stops its
own clock. To calibrate again, pull EN low for at least 1 us and raise it;
the search restarts from code 16.

.. image:: calibration_tt.png

The figure shows EN, AZ, TEST, LATCH and CAL_DONE, the code and the
comparator's input difference during the whole-circuit transient at tt
(``whole`` bench, extracted core and buffer). The code passes 24 for one
sample at 2.55 us because CODE3 rises about 0.1 ns before CODE4 falls; the
decision is not affected.

Performance
-----------

Every figure below comes from ``signoff run signoff/arona.toml``, run through
``make test`` on 2026-12-23, at the five locked corners. The core and the
output buffer are simulated from their drawn layouts as Magic extracts them
(capacitance only), and the bias block, DAC, replica and comparator from their
netlists with junction areas and estimated wire loads. Each figure is taken
after the search has run on transistors at that corner. The model row compares
the Verilog-A model with the same path.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - S21, 0.1 to 1.6 GHz, min (dB)
     - 11 or more
     - 15.04
     - 14.43
     - 15.53
     - 15.04
     - 13.27
   * - S11, 0.1 to 1.6 GHz, max (dB)
     - -7 or less
     - -8.79
     - -8.74
     - -9.17
     - -8.49
     - -8.28
   * - NF, 0.2 to 1.6 GHz, max (dB)
     - 5.0 or less
     - 3.92
     - 4.79
     - 3.28
     - 3.03
     - 4.66
   * - input P1dB at 900 MHz (dBm)
     - -22 or more
     - -19.19
     - -20.20
     - -20.55
     - -18.57
     - -18.92
   * - gain from VDD to RFOUT, 10 to 200 MHz, max (dB)
     - -10 or less
     - -12.11
     - -10.92
     - -11.43
     - -10.82
     - -10.83
   * - Rollett K, 10 MHz to 10 GHz, min
     - 1 or more
     - 19.8
     - 24.5
     - 20.6
     - 17.3
     - 21.5
   * - Rollett abs(Delta), 10 MHz to 10 GHz, max
     - 1 or less
     - 0.48
     - 0.47
     - 0.48
     - 0.51
     - 0.49
   * - Rin at 200 MHz after trim, whole circuit (ohm)
     - 42.5 to 57.5
     - 49.0
     - 48.4
     - 49.1
     - 50.2
     - 49.9
   * - whole-circuit gain at 900 MHz (dB)
     - 11 or more
     - 17.23
     - 16.97
     - 17.86
     - 16.80
     - 15.03
   * - supply power after calibration (mW)
     - 42 or less
     - 29.07
     -
     -
     -
     -
   * - bias start-up from EN (us)
     - 1.0 or less
     - 0.20
     - 0.87
     - 0.78
     - 0.17
     - 0.17
   * - model against transistors, S21 at 900 MHz (dB)
     - 1.0 or less
     - 0.05
     - 0.18
     - 0.01
     - 0.06
     - 0.07

Rin after trim over 20 fixed-seed mismatch samples at tt (``trim`` bench)
lies between 45.2 and 50.8 ohm, against 42.5 to 57.5 ohm. The start-up row
covers the first start from a VDD ramp and a restart after EN has been low
for 1 us. The search logic passes its self-checking testbench and its reset
test in Icarus with no failed check and no unknown output.

Two stretch goals are missed: S11 of -10 dB or less (worst -8.28 dB at
ff_hot) and NF of 4.5 dB or less (worst 4.79 dB at ss_hot, at 1.6 GHz). The
input capacitance of the L = 0.2 um inverter, with its Miller multiplication,
limits S11 at the top of the band.

.. image:: rf_corners.png

.. image:: compression.png

.. image:: supply.png

Calibration codes and the match before calibration
---------------------------------------------------

The search lands on a code from 0 to 31. Before calibration, at the reset code
16, the match is already usable, and the trim moves Rin to within 1.6 ohm
of 50 ohm at every corner (``sparams`` bench, ``s11_reset_max_db``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - S11 at code 16, worst in band
     - S11 after calibration, worst in band
     - Rin after calibration
   * - tt
     - 15
     - -8.76 dB
     - -8.79 dB
     - 49.0 ohm
   * - ss_hot
     - 26
     - -9.12 dB
     - -8.74 dB
     - 48.4 ohm
   * - ss_cold
     - 8
     - -8.75 dB
     - -9.17 dB
     - 49.1 ohm
   * - ff_cold
     - 7
     - -8.15 dB
     - -8.49 dB
     - 50.2 ohm
   * - ff_hot
     - 24
     - -8.40 dB
     - -8.28 dB
     - 49.9 ohm

The worst S11 in the band lies at 1.6 GHz, where the input capacitance
dominates, so the trim of Rin shows most at the bottom of the band: S11 at
200 MHz is -22.0 dB after calibration at tt (``model`` bench, whole RF path
with the extracted core and buffer).

Noise cancelling
----------------

The table gives each device group's share of F - 1 at 0.9 GHz, from
``make noise-shares`` on the schematic netlists (device names do not survive
extraction). M1, which would dominate a plain common-gate input, contributes
at most 0.066 of F - 1, so its noise cancels at every corner.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - M1
     - 0.021
     - 0.066
     - 0.024
     - 0.004
     - 0.012
   * - M2n
     - 0.366
     - 0.489
     - 0.270
     - 0.250
     - 0.524
   * - M2p
     - 0.086
     - 0.118
     - 0.065
     - 0.057
     - 0.126
   * - M3
     - 0.061
     - 0.080
     - 0.044
     - 0.047
     - 0.092
   * - M1 sink and its bias
     - 0.283
     - 0.293
     - 0.198
     - 0.242
     - 0.362
   * - R1
     - 0.206
     - 0.246
     - 0.152
     - 0.167
     - 0.258
   * - NF at 0.9 GHz (schematic)
     - 3.20 dB
     - 3.76 dB
     - 2.55 dB
     - 2.59 dB
     - 3.94 dB

The noise of the clocked search and comparator is not included: ngspice has
no periodic noise analysis, and the search stops its clock once CAL_DONE is
high.

Verilog-A model
---------------

``model/arona_lna.va`` describes the calibrated LNA as a two-port, compiled by
OpenVAF into ``build/arona_lna.osdi`` (``make model``). Load it in ngspice with
``pre_osdi build/arona_lna.osdi`` and instantiate it as
``NLNA rfin rfout arona_lna_fit`` with a ``.model arona_lna_fit arona_lna``
card that carries the parameters below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - gin
     - input conductance, sets Rin
   * - cin, rcin
     - input capacitance and its series loss (gate resistance and the phase of
       the Miller gain)
   * - gm, fpole
     - transconductance from RFIN into RFOUT and its single pole; a positive
       gm inverts
   * - rout, cout
     - output resistance and capacitance of the follower
   * - vnoise
     - white noise voltage at the sensing gates, behind the input admittance
   * - inoise
     - white noise current at the pin

The ``model`` bench fits the parameters at each corner from the core and the
buffer alone, fed by the currents that the bias block and the DAC give at the
calibrated code, and then compares the model with the whole RF path in the
same port bench. The fit never sees the wiring between the blocks, the bias
and DAC output impedances, or the replica and comparator loads, so a fault
there shows as a model error.

.. list-table::
   :header-rows: 1

   * - Corner
     - gin (mS)
     - cin (fF)
     - rcin (ohm)
     - gm (mS)
     - fpole (GHz)
     - rout (ohm)
     - vnoise (nV/rtHz)
     - inoise (pA/rtHz)
   * - tt
     - 20.16
     - 1814
     - 25.0
     - 1089
     - 1.28
     - 12.0
     - 0.378
     - 9.74
   * - ss_hot
     - 20.46
     - 1948
     - 24.0
     - 1021
     - 1.02
     - 14.2
     - 0.482
     - 5.83
   * - ss_cold
     - 20.07
     - 1806
     - 29.8
     - 1279
     - 1.01
     - 12.6
     - 0.340
     - 7.19
   * - ff_cold
     - 19.79
     - 1783
     - 20.0
     - 1096
     - 1.76
     - 9.7
     - 0.294
     - 10.53
   * - ff_hot
     - 19.76
     - 1823
     - 18.0
     - 805
     - 1.72
     - 11.1
     - 0.436
     - 12.10

cout came out at 0 fF at every corner, because the follower's output looks
slightly inductive over the band. The model's errors against the transistors
are given in model minus transistors:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 0.9 GHz, transistors
     - S21 error
     - S11 error at 0.2 / 0.9 / 1.6 GHz
     - NF error at 0.2 / 0.9 / 1.6 GHz
   * - tt
     - 17.82 dB
     - 0.05 dB
     - -1.19 / -0.54 / -0.07 dB
     - 0.00 / 0.03 / -0.12 dB
   * - ss_hot
     - 17.76 dB
     - -0.18 dB
     - -1.37 / -0.41 / 0.25 dB
     - 0.12 / 0.14 / -0.03 dB
   * - ss_cold
     - 18.80 dB
     - 0.01 dB
     - -1.64 / -0.68 / -0.07 dB
     - 0.04 / 0.04 / -0.13 dB
   * - ff_cold
     - 17.25 dB
     - 0.06 dB
     - -0.83 / -0.40 / -0.07 dB
     - -0.07 / 0.01 / -0.06 dB
   * - ff_hot
     - 15.53 dB
     - 0.07 dB
     - -0.81 / -0.37 / -0.02 dB
     - -0.05 / 0.02 / -0.10 dB

The S11 errors are largest at 200 MHz, where S11 is near -22 dB and a
fraction of an ohm moves it by a decibel.

Records on the model
~~~~~~~~~~~~~~~~~~~~

``make touchstone`` runs the model bench at the five corners into
``build/model-fit``, then ``model/records.py`` sweeps the compiled model from
10 MHz to 10 GHz in the same port bench and writes ``build/arona_CORNER.s2p``
(scikit-rf, Touchstone 1.0) with the S-parameters and noise parameters on the
RFIN and RFOUT pins, without pad or DC blocks. Use these files for system-level
simulations of the receiver. The model is fitted from 0.1 to 1.6 GHz, and above
that it extrapolates one pole, so trust it up to about 2 GHz. It is linear and
has no S12, so it says nothing about compression or stability.

The table below is the output of ``make touchstone STUDY_JOBS=5`` on
2026-12-23, in the bench's ports.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - S21 at 0.1 / 0.9 / 1.6 / 10 GHz
     - S21 -3 dB
     - S11 max, 0.1 to 1.6 GHz
     - NF at 0.2 / 0.9 / 1.6 GHz
   * - tt
     - 15
     - 20.4 / 17.9 / 14.4 / -3.4 dB
     - 1.06 GHz
     - -8.9 dB
     - 3.06 / 3.34 / 3.82 dB
   * - ss_hot
     - 26
     - 20.9 / 17.6 / 13.5 / -5.0 dB
     - 0.89 GHz
     - -8.5 dB
     - 3.24 / 3.71 / 4.48 dB
   * - ss_cold
     - 8
     - 22.1 / 18.8 / 14.8 / -3.0 dB
     - 0.89 GHz
     - -9.2 dB
     - 2.97 / 3.21 / 3.62 dB
   * - ff_cold
     - 7
     - 19.0 / 17.3 / 14.6 / -2.9 dB
     - 1.33 GHz
     - -8.6 dB
     - 3.03 / 3.17 / 3.46 dB
   * - ff_hot
     - 24
     - 17.3 / 15.6 / 12.9 / -5.2 dB
     - 1.26 GHz
     - -8.3 dB
     - 3.43 / 3.72 / 4.25 dB

.. image:: model_corners.png

Layout and area
---------------

The core and the output buffer are drawn by ``make layout`` and pass DRC
(KLayout and Magic) and LVS in ``signoff/arona_core.toml`` and
``signoff/arona_buffer.toml``. The search is placed and routed by
``flow/run.sh`` through OpenROAD-flow-scripts on sky130_fd_sc_hd.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Notes
   * - core
     - 75,544 um^2
     - 418 MOS instances after extraction
   * - output buffer
     - 4,467 um^2
     - 49 MOS instances after extraction
   * - search (routed)
     - 5,552 um^2 die, 1,474 um^2 of cells
     - 161 cells, no DRC or antenna violation, setup slack 47.6 ns and hold
       slack 0.19 ns over the slow and fast corners with a 5% derate

The bias block, DAC, replica and comparator are not drawn yet, so the total
area of the IP is not given.

.. image:: core_layout.png

.. image:: buffer_layout.png

Crossings and mismatch
----------------------

Every RF bench and the whole bench were run once at the crossings of the
supply, temperature and resistor ranges (``make crossings``), with the core
and buffer extracted and the other blocks as schematics. Every row is
met there. The thinnest margin is the gain from VDD to RFOUT at ff, 1.98 V,
-40 C and high R, -10.31 dB against -10 dB. The trim was run over 20 mismatch
samples at each hot corner (``make mismatch``, extracted core and buffer): Rin stays between 45.5 and
50.4 ohm at ss_hot and between 46.3 and 51.6 ohm at ff_hot. The design notes
give both tables in full.

Limitations
-----------

- The output is single-ended. A differential output for a following mixer is
  not provided.
- The substrate is an ideal VSS in every bench, so noise that the digital
  logic injects into the substrate is not modelled.
- The wire loads between the blocks are estimates, because only the core and
  the buffer are drawn.
