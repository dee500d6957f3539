Design notes
============

This file keeps every design failure met while ARONA was built, with its
cause and its fix, and the CPU time of each bench. Figures quoted here come
from the runs named beside them; "schematic" means the hand-written netlists in
``spice/`` with estimated wire loads.

Design failures
---------------

Core and buffer
~~~~~~~~~~~~~~~

PMOS threshold higher than planned
   The plan assumed thresholds near 0.45 V. In this kit ``pfet_01v8`` at
   L = 0.15 um needs a VSG near 1.0 V at a useful current density, and
   ``nfet_01v8`` near 0.75 V, so an inverter with tied gates needs 1.8 V of
   VSG plus VGS and cannot sit under M2s at 1.62 V. The inverter now has split
   gates: M2n (``nfet_01v8_lvt``) is self-biased from OUT through RF, M2p gets
   its own coupling capacitor and a DC gate level, and both see the same input
   signal, so the current is still reused.

M2p in triode at 10 mV of input
   With the M2p gate held at VSS, M2p left saturation once
   (A + 1) v_X exceeded V_G + |Vt| - V_OUT, about 0.1 V, so input P1dB was
   -21 dBm at tt. The M2p gate is now returned through 20 kohm to the
   degeneration node of the sink diode (about 0.2 V, quiet and VSS-referred),
   and M2s was widened so that TOP still has headroom. P1dB rose to -17.9 dBm
   at tt (hand run of ``/tmp`` corner scripts, schematic, ideal bias currents).

Drain resistance of the short-channel inverter
   ``nfet_01v8_lvt`` and ``pfet_01v8`` at L = 0.15 um load OUT with about
   160 ohm together, so RL = 100 ohm gave an effective load of 62 ohm and S21
   of 9.6 dB at 900 MHz. RL is now 200 ohm, about 90 ohm with the drains.

Follower bias above the supply
   The first buffer stacked a follower copy on a sink copy at 50 uA/um, which
   pinned the follower gate at 1.79 V. The sink is now an LVT device at
   25 uA/um with RFOUT near 0.3 V, and the follower gate is set by a copy of
   the follower on a 6 kohm resistor fed from a PMOS mirror, so RFOUT sits at
   the resistor drop instead of a VGS.

MOS capacitors wired drain first
   CP, CL and the gate bypasses were written with the gate on VSS, so they
   were only junction capacitance. RL then had no return path below 1 GHz and
   TOP was barely decoupled, which showed as -6.8 dB of supply gain. Every MOS
   capacitor now has its gate on the node and source, drain and body on the
   rail.

Supply ripple through M2s
   M2s at L = 0.15 um had an output conductance of several mS, so VDD ripple
   reached TOP and M2p carried it into OUT (-6.8 dB at ss_hot). M2s is now
   1350 um at L = 0.5 um in two halves (the kit has no model bin above about
   1000 um in one device), and its gate bypass to VDD is 20 pF. Supply gain is
   -12.2 dB or better at the four corners with ideal bias (hand run) and
   -14.2 dB at tt in ``signoff sim signoff/arona.toml supply --corner tt``.

Bench DC block that never settled
   With 1 uF DC blocks the port node charged with a 1.4 us time constant, so
   0.32 mA still flowed into RFIN when the tones started, and the whole bench
   read Rin = 43.6 ohm where the AC bench read 48 ohm at the same code. Every
   bench now uses 1 nF blocks (1.6 ohm at 100 MHz), and the whole bench reads
   48.1 ohm.

Replica test-step chord
   The replica measures the chord of a +/-5 uA step, which is larger than the
   small-signal 1/gm at the centre current. With equal test currents the
   search landed 2 to 5% low in Rin: 47.7 to 49.1 ohm at the four corners in
   the whole bench, and a mean of 48.5 ohm over the 20 mismatch samples of the
   trim bench at tt (``signoff run signoff/arona.toml``, schematic). The REXT
   branch of the test mirror is now 3% wider (10.3 uA), so the comparison sits
   at the chord that matches 50 ohm of small-signal input resistance.

Bias and DAC
~~~~~~~~~~~~

Trapezoidal integration error
   Trapezoidal integration left a slowly decaying 2 to 5% error on transient
   branch currents while every node voltage was constant. The bias, DAC and
   start-up benches use ``.option method=gear``.

Model bins of multi-finger devices
   Without ``set ngbehavior=hsa`` ngspice picks the model bin of an nf > 1
   device by its total width, which moved the bias current by 5% between hand
   runs and sign-off. The kit also scales its corner threshold shift with the
   total width of an instance, so a 16-finger device and 16 single units
   differed by 1% at ss and ff. Every matched device in the bias block and the
   DAC is a repeated nf = 1 unit.

Dead pass gate at ss and -40 C
   A pass gate on the cascode gate line barely conducted at -40 C and 1.62 V,
   and start-up took 1.0 us. Series EN switches in each output branch replaced
   it.

Reference blocked at VDD = 0
   An always-on switch gated by VDD blocked the reference while VDD was 0, so
   the bench IREF source drove the pin to 59 V and ITEST glitched to 179 uA
   during the ramp. The switches now sit between the bottom devices and the
   cascodes, and the reference has none.

IB_DAC pin lower than planned
   Long-channel ``pfet_01v8`` has a threshold of 1.0 to 1.15 V, so the DAC
   reference diode sits at VDD - 1.18 to VDD - 1.33 V, down to 0.29 V at
   ss, -40 C and 1.62 V. The IB_DAC sink holds 1% down to a 0.25 V pin.

Start-up pull-up current
   With L = 8 um the start-up pull-up drew 2.4 uA at ff and -40 C. L = 20 um
   keeps it under 1 uA.

DAC unit too weak at 1.62 V
   The first unit (W = 1 um, L = 4 um) lost 10% at code 31 at ss and 1.62 V
   with high pin voltages. The unit is now 2 um wide and the steering switches
   are twice as wide.

Comparator
~~~~~~~~~~

SR latch skewing the StrongARM
   With the NAND inputs wired straight to the StrongARM outputs every decision
   repeated the first one, because the held side's inverted NMOS channel
   loaded one output more. Two identical inverters per side now sit between
   the StrongARM and the SR latch.

Two preamplifier stages not enough
   With two auto-zeroed stages the offset spread was 230 uV sigma at tt,
   because the last stage's own offset and the latch offset were divided by a
   gain of only 60. A third auto-zeroed stage, released about 6 ns after the
   one before it, brings the gain to about 390 at tt.

Latch offset
   Minimum-size regenerative devices left about 15 mV of latch offset. Larger
   input (8/0.5 um) and cross-coupled (2/0.3 um) devices give 23 uV sigma
   input-referred at tt (10 mismatch seeds).

Wide tail device mirrored the wrong ratio
   One tail device of w = 16 um, nf = 8 carried 4.7 times the diode current
   instead of 4 times, for the same total-width reason as in the bias block.
   Four copies of the diode device fixed it.

Comparator noise
   The first version had 81 uV rms input-referred noise in 27 MHz. The
   dominant pole moved to the first stage (0.8 pF per output) at 80 uA, for
   58 uV rms. Against the 0.3 mV resolution that is about 3.7 sigma, or about
   1e-4 wrong decisions per bit. This is an estimate from ``.noise``, because
   the transients carry no device noise.

Search logic and co-simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extra clock edge through the bridge
   An ``adc_bridge`` with separate ``in_low`` and ``in_high`` reports an
   unknown level inside the band, and Icarus counts 0 to x to 1 as two edges,
   so the search ran a cycle early and returned the wrong code. The bridge now
   has one threshold at VDD/2.

ngspice runs the circuit twice in batch mode
   With ``ngspice -b``, a deck whose control block runs an analysis is run a
   second time after the block ends. The search's VVP image cannot start
   twice, so the second run lost the co-simulation ("mismatched input counts
   3/0") and voided the bench. Every control block now ends with ``quit``.

Reset test in Icarus
   ``$isunknown`` on a concatenation returned 1 for known values in Icarus 13,
   and a declaration initialiser makes no negedge, so the first reset test
   counted 137 false unknowns. The test now checks ``(^{...}) === 1'bx`` and
   drives en from unknown to low at time 0.

Tools and measurement
~~~~~~~~~~~~~~~~~~~~~

Resistor temperature in .noise
   ngspice 45 misreads the instance parameter ``temp=`` of a resistor: a
   50 ohm resistor given ``temp=16.85`` at a circuit temperature of 85 C
   showed the noise of about 317 K. The noise bench sets the source resistor to
   290 K with ``dtemp``, which the matched-attenuator tests confirm to
   0.02 dB.

Blank lines in ASCII raw files
   ngspice writes a blank line after each point of an ASCII raw file, which
   the first reader took as a truncation. The reader now skips blank lines and
   still checks every count, the point order and the final newline.

Control-block comparisons
   In a ``.control`` block, ``let a = b > c`` is read as output redirection and
   writes a file. Decks use ``gt`` and ``lt``.

Compression bench over its CPU budget
   The first compression bench ran 18 periods of 900 MHz at a 5 ps step for
   each of its 12 powers and took 262 s of CPU at tt, over its 4-minute budget.
   It now runs 14 periods at an 8 ps step and takes 110 s, with P1dB moving
   from -18.36 to -18.37 dBm at tt.

CPU time of each bench
----------------------

Measured once with ``/usr/bin/time signoff sim signoff/arona.toml BENCH --corner tt``
on this machine (user plus system seconds of the whole command, schematic
netlists). Each command bench includes its own calibration run, which takes
about 40 s of it.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt
     - Runs in a full sign-off
   * - whole
     - 99 s
     - 4 corners
   * - sparams
     - 51 s
     - 4 corners
   * - noise
     - 48 s
     - 4 corners
   * - supply
     - 44 s
     - 4 corners
   * - compression
     - 110 s
     - 4 corners
   * - startup
     - 4 s
     - 4 corners
   * - trim
     - 2026 s for 20 samples, about 100 s a sample
     - tt
   * - logic
     - 2 s
     - once

A full sign-off therefore takes about 3,450 CPU seconds (58 CPU minutes). On
this machine's 8 cores ``.ci/run`` took 552 s of wall time from a clean clone,
most of it in the 20 trim samples.
