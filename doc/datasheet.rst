ARONA datasheet
===============

ARONA is an inductorless wideband low-noise amplifier for SKY130. It covers
0.1 to 1.6 GHz from a single-ended 50 ohm port, cancels the noise of its
matching device, and trims its own input match at power-up. It runs from a
1.62 to 1.98 V supply that it can share with the die's digital logic, from
-40 to 85 C, and drives either a 50 ohm output or, with DIFF high, a
differential pair for a following on-chip mixer.

You use it as a hard block: supply it, feed it a 10 uA reference current,
a 2.00 kohm resistor and a 10 MHz clock, raise EN once the supply is up, and
wait for CAL_DONE. Set DIFF for the output you use.

Block diagram
-------------

::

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
 REXT ──────────────────────────────────────────────────────────────────────┴→ comparator → search → CODE[4:0]

A cascode common-gate stage (M1, M1c) sets the input resistance to about
1/gm1. A current-reuse inverter (M2n, M2p) senses the input node, and a PMOS
transconductor (M3) senses M1's drain. M1's channel noise appears in antiphase
at its source and drain, so it cancels where both currents meet in RL. A
0.1 pF capacitor from VDD to M2n's gate makes M2n cancel the supply ripple that
the drains of M3 and M2s push into OUT. With DIFF low a source follower drives
RFOUT; with DIFF high the follower is off and the balun, a PMOS split-load
stage, drives OUTP from its source and OUTN from its drain. The 5-bit current DAC that biases M1 is set at power-up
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
     - source follower at about 0.45 V DC, into 50 ohm through an external DC
       block; driven while DIFF is low
   * - OUTP, OUTN
     - output
     - differential output for a following mixer, driven while DIFF is high;
       OUTP sits near 1.4 to 1.8 V and OUTN near 0.2 V, so the mixer's input
       must be AC-coupled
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
   * - DIFF
     - input
     - 1.8 V CMOS; high selects OUTP and OUTN, low selects RFOUT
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
   * - Load on OUTP and OUTN
     - the mixer's input, 0.3 pF to VSS on each side in the benches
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
the search restarts from code 16. The code is trimmed for the die's
temperature at the moment EN rises, and Rin is not tracked afterwards. With
the code held, a change of temperature across the operating range moves Rin
at 200 MHz outside 42.5 to 57.5 ohm, so raise EN again once the die's
temperature has moved far from the temperature of the last calibration. DIFF
has no part in the calibration, so you may hold it high or low from power-up.

While EN is low the IP is off in both output modes: every bias is down, the
search is held in reset, and the balun's gate is parked at VDD. The supply
current from VDD with EN held low from power-up is given below, with the
10 uA reference fed from its own source and the 10 MHz clock running
(``make standby`` on commit 8119ca2, every analog block and kit cell
extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - DIFF high
     - DIFF low
   * - tt
     - 0.79 uA
     - 0.47 uA
   * - ss_hot
     - 0.78 uA
     - 0.46 uA
   * - ss_cold
     - 0.32 uA
     - 0.15 uA
   * - ff_cold
     - 1.51 uA
     - 0.90 uA
   * - ff_hot
     - 8.94 uA
     - 6.50 uA

.. image:: calibration_tt.png

The figure shows EN, AZ, TEST, LATCH and CAL_DONE, the code and the
comparator's input difference during the whole-circuit transient at tt
(``whole`` bench, every block extracted). The code passes 24 for one
sample at 2.55 us because CODE3 rises about 0.1 ns before CODE4 falls; the
decision is not affected.

Output modes
------------

DIFF selects the output. While DIFF is low, the bias block feeds the output
buffer (IB_BUF, 50 uA mirrored from IREF), and the balun is off: its input
switch is open, its gate is parked at VDD, IB_BAL is off, and it loads OUT
with 38 fF. While DIFF is high,
IB_BUF is off and the buffer draws no current, and IB_BAL (50 uA from the
constant-gm core) biases the balun. The balun then draws about 9 mA, so the
part takes 34.3 mW at tt against 31.7 mW with DIFF low.

A mode change needs no calibration and keeps the code and CAL_DONE. The
balun's 0.4 pF on OUT hardly reaches the input: Rin at 200 MHz is 49.6 ohm
with DIFF low and 49.5 ohm with DIFF high at tt (``whole`` bench). After DIFF
falls, allow 1 us before you use RFOUT, while the follower's bias comes back;
after DIFF rises, the balun's gate settles with a time constant of 0.18 us.
The ``whole`` bench checks at every corner that no code bit moves and that
CAL_DONE stays high while DIFF falls and rises after calibration.

OUTP and OUTN carry the same signal current in opposite directions, so their
amplitudes match by construction (within 0.3 dB from 0.1 to 1.6 GHz) and their
phase stays within 2 degrees of opposition. Their DC levels differ by about
1.2 V, so couple the mixer's input through capacitors.

Performance
-----------

Every figure below comes from ``signoff run signoff/arona.toml``, run by
``.ci/run`` through ``make test`` from a clean clone of commit 39d28ce on
2026-12-25, at the five locked corners. All seven analog blocks (core,
output buffer, balun, bias block, DAC, replica and comparator) and the kit's
buffer cells between the search and the analog blocks are simulated from
their layouts as Magic extracts them (capacitance only); the wires between
the blocks are estimated capacitors until the top is drawn. Each figure is
taken after the search has run on transistors at that corner. The model row
compares the Verilog-A model with the same path.

Input P1dB is taken as the specification names it, from a transient of the
blocks' hand-written netlists, on the code that the search reached on the
extracted blocks; in the single-ended mode the extracted blocks' figure is
given too. The tone at 900 MHz steps from -40 dBm through -24, -22, -20 and
-18 dBm (on the extracted blocks from -22 dBm) in one transient. The
small-signal reading follows 20 ns of settling, and each large step 80 to
100 ns, so that the DC blocks and the bias filters have settled before the
gain is read.

Single-ended mode, DIFF low, RFOUT into 50 ohm:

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
     - 15.43
     - 14.98
     - 16.51
     - 15.19
     - 13.24
   * - S11, 0.1 to 1.6 GHz, max (dB)
     - -7 or less
     - -8.34
     - -8.14
     - -8.52
     - -8.14
     - -7.98
   * - NF, 0.2 to 1.6 GHz, max (dB)
     - 5.0 or less
     - 3.68
     - 4.46
     - 2.95
     - 2.94
     - 4.57
   * - input P1dB at 900 MHz, schematic (dBm)
     - -22 or more
     - -20.54
     - -21.36
     - -21.33
     - -19.77
     - -19.80
   * - input P1dB at 900 MHz, extracted blocks (dBm)
     - -22 or more
     - -19.75
     - -20.31
     - -20.33
     - -19.31
     - -19.28
   * - gain from VDD to RFOUT, 10 to 200 MHz, max (dB)
     - -10 or less
     - -14.66
     - -12.77
     - -13.41
     - -13.37
     - -12.98
   * - Rollett K, 10 MHz to 10 GHz, min
     - 1 or more
     - 20.5
     - 24.9
     - 21.2
     - 18.2
     - 21.9
   * - Rollett abs(Delta), 10 MHz to 10 GHz, max
     - 1 or less
     - 0.49
     - 0.48
     - 0.51
     - 0.52
     - 0.47
   * - Rin at 200 MHz after trim, whole circuit (ohm)
     - 42.5 to 57.5
     - 49.6
     - 49.4
     - 48.8
     - 50.2
     - 51.0
   * - whole-circuit gain at 900 MHz (dB)
     - 11 or more
     - 17.41
     - 17.37
     - 18.91
     - 16.71
     - 14.77
   * - supply power after calibration (mW)
     - 42 or less
     - 31.72
     -
     -
     -
     -
   * - bias start-up from EN (us)
     - 1.0 or less
     - 0.30
     - 0.97
     - 0.92
     - 0.30
     - 0.30
   * - model against transistors, S21 at 900 MHz (dB)
     - 1.0 or less
     - 0.12
     - 0.13
     - 0.13
     - 0.09
     - 0.09

Rin after trim over 20 fixed-seed mismatch samples at tt (``trim`` bench)
lies between 46.0 and 53.4 ohm, mean 49.96 ohm, on codes 11 to 16, against
42.5 to 57.5 ohm. The
start-up row covers the first start from a VDD ramp and a restart after EN
has been low for 1 us. The search logic passes its self-checking testbench and
its reset test in Icarus with no failed check and no unknown output.

Differential mode, DIFF high, OUTP and OUTN each into 0.3 pF of MIM to VSS,
the same code. The gains are voltage gains from the available source voltage
(half the 50 ohm source's open-circuit voltage); K and abs(Delta) are those of
the mixed-mode two-port from RFIN to OUTP - OUTN of a three-port run with
50 ohm ports. The whole-circuit rows come from one transient a corner that
powers up with DIFF high, calibrates, measures, drops DIFF for 1 us and
raises it again.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - gain to OUTP - OUTN, 0.1 to 1.6 GHz, min (dB)
     - 14 or more
     - 16.20
     - 15.59
     - 16.49
     - 15.93
     - 14.30
   * - amplitude imbalance, 0.1 to 1.6 GHz, max (dB)
     - 1 or less
     - 0.20
     - 0.33
     - 0.30
     - 0.12
     - 0.13
   * - phase error, 0.1 to 1.6 GHz, max (degrees)
     - 5 or less
     - 0.06
     - 0.88
     - 0.85
     - 0.81
     - 1.43
   * - S11, 0.1 to 1.6 GHz, max (dB)
     - -7 or less
     - -9.33
     - -9.06
     - -9.76
     - -9.10
     - -8.71
   * - NF on OUTP - OUTN, 0.2 to 1.6 GHz, max (dB)
     - 5.0 or less
     - 3.79
     - 4.66
     - 3.09
     - 3.02
     - 4.68
   * - input P1dB at 900 MHz, schematic (dBm)
     - -22 or more
     - -19.92
     - -20.35
     - -21.27
     - -19.67
     - -19.08
   * - gain from VDD to OUTP - OUTN, 10 to 200 MHz, max (dB)
     - -10 or less
     - -15.68
     - -11.76
     - -13.09
     - -16.12
     - -13.31
   * - Rollett K of the mixed-mode two-port, min
     - 1 or more
     - 67.7
     - 80.6
     - 72.0
     - 64.1
     - 77.2
   * - Rollett abs(Delta) of the mixed-mode two-port, max
     - 1 or less
     - 0.59
     - 0.61
     - 0.61
     - 0.59
     - 0.59
   * - Rin at 200 MHz after trim, DIFF high from power-up (ohm)
     - 42.5 to 57.5
     - 49.5
     - 48.9
     - 47.9
     - 50.1
     - 50.6
   * - whole-circuit gain to OUTP - OUTN at 900 MHz (dB)
     - 14 or more
     - 18.95
     - 19.00
     - 19.94
     - 18.31
     - 16.53
   * - code bits moved while DIFF fell and rose
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CAL_DONE drops while DIFF fell and rose
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply power after calibration, DIFF high (mW)
     - 42 or less
     - 34.28
     -
     -
     -
     -

Two stretch goals are missed in each mode: S11 of -10 dB or less (worst
-7.98 dB single-ended and -8.71 dB differential, at
ff_hot) and NF of 4.5 dB or less (worst 4.57 dB and
4.68 dB at ff_hot, at 1.6 GHz). The input capacitance of the
inverter, with its Miller multiplication, limits S11 at the top of the band,
and the design notes give the three attempts on the core's margin.

.. image:: rf_corners.png

.. image:: differential.png

.. image:: compression.png

.. image:: supply.png

The supply plot shows the single-ended output. The ``supply`` bench also
prints the gain from VDD to the core's OUT node: at most -11.40 dB at ss_hot,
-14.99, -12.88, -15.27 and -13.61 dB at tt, ss_cold, ff_cold and ff_hot.

Calibration codes and the match before calibration
---------------------------------------------------

The search lands on a code from 0 to 31. Before calibration, at the reset code
16, the match is already usable, and the trim moves Rin to within 1.3 ohm
of 50 ohm at every corner (``sparams`` bench, ``s11_reset_max_db``, and the
``whole`` bench's Rin). One code is 1.23 uA of IDAC, from 2.9% of the current
at code 5 to 1.3% at code 26.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - S11 at code 16, worst in band
     - S11 after calibration, worst in band
     - Rin after calibration
   * - tt
     - 13
     - -8.26 dB
     - -8.34 dB
     - 49.6 ohm
   * - ss_hot
     - 22
     - -8.43 dB
     - -8.14 dB
     - 49.4 ohm
   * - ss_cold
     - 8
     - -8.09 dB
     - -8.52 dB
     - 48.8 ohm
   * - ff_cold
     - 7
     - -7.83 dB
     - -8.14 dB
     - 50.2 ohm
   * - ff_hot
     - 20
     - -8.03 dB
     - -7.98 dB
     - 51.0 ohm

The worst S11 in the band lies at 1.6 GHz, where the input capacitance
dominates, so the trim of Rin shows most at the bottom of the band: S11 at
200 MHz is -22.0 dB after calibration at tt (``sparams`` bench, every block
extracted).

Noise cancelling
----------------

The table gives each device group's share of F - 1 at 0.9 GHz, from
``make noise-shares`` on commit 8119ca2, on the schematic netlists (device
names do not survive extraction). M1, which would dominate a plain common-gate input, contributes
at most 0.032 of F - 1, so its noise cancels at every corner. With DIFF
high the balun adds its own share, and the buffer's small share goes.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - M1
     - 0.002
     - 0.032
     - 0.007
     - 0.004
     - 0.002
   * - M2n
     - 0.386
     - 0.503
     - 0.269
     - 0.280
     - 0.575
   * - M2p
     - 0.087
     - 0.116
     - 0.060
     - 0.062
     - 0.136
   * - M3
     - 0.058
     - 0.072
     - 0.038
     - 0.048
     - 0.099
   * - M1 sink and its bias
     - 0.283
     - 0.290
     - 0.199
     - 0.243
     - 0.363
   * - R1
     - 0.186
     - 0.231
     - 0.142
     - 0.142
     - 0.221
   * - balun, DIFF high
     - 0.044
     - 0.068
     - 0.029
     - 0.031
     - 0.090
   * - NF at 0.9 GHz (schematic), DIFF low
     - 3.15 dB
     - 3.67 dB
     - 2.44 dB
     - 2.62 dB
     - 4.01 dB
   * - NF at 0.9 GHz (schematic), DIFF high
     - 3.19 dB
     - 3.73 dB
     - 2.48 dB
     - 2.65 dB
     - 4.05 dB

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
buffer alone, fed by the currents that the bias block and the DAC give them
at the calibrated code, and then compares the model with the whole RF path in the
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
     - 19.89
     - 1887
     - 20.2
     - 1050
     - 1.54
     - 11.8
     - 0.340
     - 11.53
   * - ss_hot
     - 19.90
     - 2022
     - 20.9
     - 1013
     - 1.22
     - 13.9
     - 0.425
     - 9.57
   * - ss_cold
     - 20.28
     - 1956
     - 24.5
     - 1506
     - 1.20
     - 10.7
     - 0.292
     - 8.99
   * - ff_cold
     - 19.79
     - 1830
     - 16.2
     - 1046
     - 2.09
     - 9.6
     - 0.265
     - 11.87
   * - ff_hot
     - 19.30
     - 1842
     - 14.6
     - 654
     - 2.06
     - 12.9
     - 0.414
     - 13.90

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
     - 17.89 dB
     - 0.12 dB
     - -0.89 / -0.40 / 0.01 dB
     - -0.09 / -0.01 / -0.06 dB
   * - ss_hot
     - 17.97 dB
     - 0.13 dB
     - -1.19 / -0.46 / 0.05 dB
     - -0.10 / -0.03 / -0.09 dB
   * - ss_cold
     - 19.46 dB
     - 0.13 dB
     - -1.19 / -0.53 / 0.01 dB
     - -0.08 / -0.01 / -0.07 dB
   * - ff_cold
     - 17.10 dB
     - 0.09 dB
     - -0.60 / -0.29 / -0.01 dB
     - -0.12 / -0.01 / -0.04 dB
   * - ff_hot
     - 15.21 dB
     - 0.09 dB
     - -0.57 / -0.26 / 0.02 dB
     - -0.12 / 0.00 / -0.06 dB

The S11 errors are largest at 200 MHz, where S11 is near -22 dB and a
fraction of an ohm moves it by a decibel. The fit does not hold the balun,
which loads OUT with 38 fF while it is off. The core and the buffer are
fitted at the pin currents of a DC solution of the bias block, the DAC, the
core and the buffer together, so the sink sits where it sits in the path
even at ss_hot, where it runs below saturation at the calibrated current;
with the bias pins held at design-current levels the fit had read 0.53 dB
low there (the design notes give the cause).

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
commit 8119ca2, in the bench's ports, with DIFF low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - S21 at 0.1 / 0.9 / 1.6 / 10 GHz
     - S21 -3 dB
     - S11 max, 0.1 to 1.6 GHz
     - NF at 0.2 / 0.9 / 1.6 GHz
   * - tt
     - 13
     - 20.0 / 18.0 / 15.0 / -3.0 dB
     - 1.19 GHz
     - -8.3 dB
     - 3.00 / 3.22 / 3.63 dB
   * - ss_hot
     - 22
     - 20.8 / 18.1 / 14.4 / -4.1 dB
     - 1.00 GHz
     - -8.1 dB
     - 3.00 / 3.39 / 4.06 dB
   * - ss_cold
     - 8
     - 22.3 / 19.6 / 15.9 / -2.0 dB
     - 1.00 GHz
     - -8.5 dB
     - 2.83 / 3.03 / 3.38 dB
   * - ff_cold
     - 7
     - 18.6 / 17.2 / 14.9 / -2.7 dB
     - 1.41 GHz
     - -8.2 dB
     - 3.06 / 3.17 / 3.40 dB
   * - ff_hot
     - 20
     - 16.7 / 15.3 / 13.0 / -5.2 dB
     - 1.41 GHz
     - -8.0 dB
     - 3.50 / 3.74 / 4.20 dB

.. image:: model_corners.png

Layout and area
---------------

Every analog block is drawn by its own script in ``layout/`` (``make
layout``) and passes DRC (KLayout and Magic), LVS and extraction alone in its
configuration ``signoff/arona_BLOCK.toml``, with one row of its own at tt,
ss_hot and ff_hot. The search is placed and routed by ``flow/run.sh`` through
OpenROAD-flow-scripts on sky130_fd_sc_hd.

.. list-table::
   :header-rows: 1

   * - Block
     - Bounding box
     - Area
     - After extraction
     - Its own row
   * - core
     - 337.25 x 224.00 um
     - 75,544 um^2
     - 418 MOS
     - voltage gain RFIN to OUT at 900 MHz, at least 17.6 dB
   * - output buffer
     - 65.67 x 68.02 um
     - 4,467 um^2
     - 49 MOS
     - gain into 50 ohm, at least -4.15 dB
   * - balun
     - 129.30 x 94.40 um
     - 12,206 um^2
     - 59 MOS
     - differential gain into the mixer loads at 900 MHz, at least -2 dB
   * - comparator
     - 101.00 x 70.17 um
     - 7,087 um^2
     - 104 MOS (12 of them tied dummies)
     - no wrong decision on +-0.3 mV after auto-zero
   * - replica
     - 77.77 x 64.35 um
     - 5,004 um^2
     - 41 MOS
     - ratio of the test currents into REXT and into the replica, 1.03 within 1%
   * - DAC
     - 103.40 x 47.16 um
     - 4,877 um^2
     - 194 MOS (59 of them dummy units)
     - DNL of IDAC_CORE over the 32 codes, at most 0.5 LSB
   * - bias
     - 121.36 x 38.77 um
     - 4,706 um^2
     - 152 MOS (8 of them tied dummies)
     - ITEST within 3% of 10 uA
   * - search (routed)
     - 5,552 um^2 die
     - 1,474 um^2 of cells
     - 161 cells
     - no DRC or antenna violation, setup slack 47.6 ns and hold slack
       0.19 ns over the slow and fast corners with a 5% derate

The blocks add up to 119,443 um^2 with the search's die. They are not yet
assembled into one top cell, so the IP's own bounding box and its LEF are
not given.

.. image:: core_layout.png

.. image:: buffer_layout.png

.. image:: blocks_layout.png

From left to right: replica, comparator, DAC, bias block and balun, each
from its own GDS (``make layout-png``).

Crossings and mismatch
----------------------

Every RF bench and the whole bench were run once at the crossings of the
supply, temperature and resistor ranges (``make crossings`` on commit
8119ca2), with all seven
analog blocks extracted. Every row of both modes is met there. The thinnest
margin is the differential gain at ss, 1.62 V, 85 C and low R, 14.15 dB
against 14 dB. The trim was run over 20 mismatch samples at ss_hot, ff_hot
and ff_cold (``make mismatch``, all blocks extracted): Rin stays between
46.3 and 56.3 ohm, and every sample ends between codes 5 and 26, at least
three codes from either end. The design notes give both tables in full.

Limitations
-----------

- OUTP and OUTN sit about 1.2 V apart in DC, so the following mixer must be
  AC-coupled.
- The input match is trimmed at the temperature where EN rose and does not
  track it afterwards: recalibrate after a large change of die temperature.
- The Verilog-A model describes the single-ended path only.
- The substrate is an ideal VSS in every bench, so noise that the digital
  logic injects into the substrate is not modelled.
- The seven analog blocks are drawn and extracted, but they are not yet
  assembled into one top cell: the wires between the blocks are estimated
  capacitors (``arona_wires`` in ``spice/arona_top.spice``), and the IP has
  no LEF and no LVS of the whole yet.
- With EN low the IP draws at most 8.9 uA from VDD, at ff_hot with DIFF
  high (``make standby``, extracted blocks, the bench clock running).
