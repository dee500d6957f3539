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
   (A + 1) v_X exceeded V_G + abs(Vt) - V_OUT, about 0.1 V, so input P1dB was
   -21 dBm at tt. The M2p gate is now returned through 20 kohm to the
   degeneration node of the sink diode (about 0.2 V, quiet and VSS-referred),
   and M2s was widened so that TOP still has headroom. The current gate level
   of M2p is described under "Headroom at 1.62 V" below.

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
   1000 um in one device), and its gate bypass to VDD is 20 pF. Supply gain
   was then -14.2 dB at tt in ``signoff sim signoff/arona.toml supply --corner
   tt`` (schematic, first landing).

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

Gain and headroom at ff_hot
   At ff, 1.62 V and 85 C with low resistors the first landing gave the lowest
   S21 of any case, 12.3 dB at 1.6 GHz, with NF 4.60 dB
   (``signoff sim signoff/arona.toml sparams noise --corner ff_hot``, schematic,
   first landing). The drains of M2n, M2p and M3 at L = 0.15 um loaded OUT with
   13.6 mS, and the stack of M2s, M2p and the self-biased M2n left M2p 0.1 V and
   M2s 0.2 V above Vdsat. Each attempt below was run with
   ``signoff sim signoff/arona.toml BENCH --corner CORNERS`` on the schematic
   with the change applied to ``spice/arona_core.spice``.

   1. M2n and M2p at L = 0.2 um and W = 240 um, G2N held above OUT by a
      resistor from TOP, half the sink-diode drop on the M2p gate, M3 at
      200 um and 29% more current in M2p. The drain conductance fell and the
      gain rose, but input P1dB fell to -21.4 dBm at ss_hot (``compression``),
      because OUT and the buffer reach the same swing at a lower input power.
   2. As 1, with M3 back at 150 um, the M2p gate on VSS so that TOP sits lower,
      a stronger level shift (35 kohm) and M2s of two 900 um halves. S21 was
      14.4 dB at ff_hot and S11 -8.4 dB (``sparams``), but P1dB was -21.9 dBm
      at ss_hot, too close to the limit.
   3. As 2, with a PMOS cascode on M3 to cut the drain conductance that carries
      VDD ripple to OUT. Supply gain improved to -14.2 dB at ss_hot
      (``supply``), but NF rose to 5.29 dB there (``noise``), because the
      cascode squeezed M3 and its source node slowed the M3 path, so the
      cascode was dropped.
   4. As 2, with M3 at L = 0.16 um and RL of 160 ohm: S21 13.8 dB, NF 4.54 dB,
      P1dB -20.8 dBm and supply gain -11.5 dB at the worst corners of the five
      (all six sign-off benches at every locked corner).
   5. As 4, with RL of 183 ohm: S21 14.2 dB, NF 4.52 dB and P1dB -21.5 dBm at
      ss_cold. RL of 167 ohm gave S21 13.9 dB, NF 4.53 dB and P1dB -20.9 dBm
      at the worst of ss_hot, ss_cold and ff_hot. RL stays at 183 ohm,
      because extraction takes gain (which eases P1dB) and adds NF, which
      leaves NF the row with the least margin.

   The core now has M2n and M2p at L = 0.2 um, a 25 kohm resistor from TOP
   into G2N that holds OUT about 0.2 V below the VGS of M2n, the M2p gate on
   VSS, and M3 at L = 0.16 um. On the sign-off run of ``.ci/run``, with the
   core and buffer extracted, the worst figures are S21 13.27 dB (ff_hot),
   NF 4.79 dB (ss_hot), P1dB -20.55 dBm (ss_cold) and supply gain -10.82 dB
   (ff_cold), against 12.3 dB and 4.60 dB for S21 and NF on the first
   landing's schematic. The schematic that matches the drawing gives NF
   4.38 dB at ss_hot (``make noise-shares``), so extraction adds about
   0.4 dB, most of it through the bottom-plate parasitics of the coupling
   MIMs. The NF stretch row of 4.5 dB is met on the schematic and missed by
   0.29 dB extracted. M2n's own noise is the largest share at ss_hot (see
   "Noise shares"), and a larger gm2 needs more current through M2s, which
   has no headroom left at 1.62 V.

Start-up into the real loads
   With the real blocks as loads, IB_CAS took 2.6 to 2.9 us to settle at ss
   and 1.62 V (``startup``, schematic). The cascode-gate stack of 10 uA had to
   charge 8 pF of gate capacitors (CG1, CGC) behind the 46 kohm RFIN level
   resistor, and its PMOS source in the bias block had only 0.16 V of
   headroom. The stack now runs at 40 uA from eight bias units, with Rb of
   11.5 kohm, CGC of 2 pF and 20 kohm gate filters. PMOS units four times as
   wide would restore the source's headroom, but their drain junctions couple
   VDD into the pin, and exploratory .ac runs showed the supply gain rising at
   the fast corners, so the units keep their size. The M2s gate bypass
   (20 pF) settled in 1.3 to 2.0 us behind 20 kohm, so its resistor is now
   5 kohm. Start-up, the worse of the first start and the restart after EN
   is low for 1 us, is 0.87 us at ss_hot and 0.17 to 0.78 us at the other
   corners (``startup`` in the sign-off run of ``.ci/run``, extracted core
   and buffer).

Layout
~~~~~~

Both drawn blocks come from ``make layout``: ``layout/arona_core.py`` and
``layout/arona_buffer.py`` place the devices that the few drawing functions
of ``layout/devices.py`` draw. The failures below were found by
``signoff run signoff/arona_core.toml`` and ``signoff/arona_buffer.toml``
while drawing.

DRC of the first drawings
   Resistor bars 1.0 um apart left 0.6 um between their rpm layers (rpm.2,
   0.84 um), so bars are now 1.3 um apart. Gate bars of neighbouring rows had
   npc 0.26 um apart (npc.2), the li strip of a 4 um finger did not cover its
   mcon column (ct.4), tap-ring corner contacts sat 0.10 um from the tap end
   (licon.7), and via fields of crossing straps overlapped. Gaps under
   0.38 um between neighbouring p+ rings are now filled with p+ implant
   (psdm.1).

Latch-up taps
   Magic's LU.2 and LU.3 found diffusion more than 15 um from a tap in the
   50 um capacitor fingers, the M1 row, Mb1 and M2s. The capacitors are drawn
   in segments of six fingers with tap stripes between them, a p+ stripe runs
   between the Ms and M1 rows, and n-tap stripes sit on both sides of M2sd
   and east of the second M2s half.

Crossing wires in LVS
   GC on metal 2 crossed the VDD riser of R1 and the G1B wire, and LVS found
   the three nets merged. GC now crosses G1B on metal 3 and VDD on metal 4.

Sink matching
   Ms first used 6 um fingers against the single 3 um finger of Msd, which
   rules out unit matching. Ms now has 40 fingers of 3 um in two halves round
   Msd, with tied dummies at both ends.

Wiring capacitance over budget
   The plan gave OUT 60 fF of wiring and 10 fF of gate-to-OUT coupling, and
   RFOUT 60 fF. The extracted core has 119.5 fF on OUT (43 fF to VSS, 38 fF to
   TOP, 25 fF to VDD) and 12.2 fF from the gates of M2n, M2p and M3, and the
   buffer has 131 fF on RFOUT. Most of it is Magic's coupling between the
   interleaved source and drain strips inside M2n, M2p, M3, the follower and
   its sink, which scales with the devices' width, not with the wiring.
   Stopping the drain metal 1 at the OUT band took OUT from 159 fF to 119.5 fF.
   These budgets are missed and stand as drawn. The largest extraction cost to
   S21 is the bottom-plate parasitic of the coupling MIMs (about 40 fF on each
   of G2N, G2P and G3), which reaches RFIN through the 5 pF couplers.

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

Decks run by hand
   A deck that signoff wrote, run by hand with ``ngspice -b``, misses the
   ``.spiceinit`` that signoff puts beside it (``set ngbehavior=hsa`` and
   ``set ng_nomodcheck``). Without it ngspice picks model bins by total width
   and stopped at ss, -40 C and low R with "Pclm is not positive" in the
   bias block. Copy signoff's ``.spiceinit`` into the folder first.

Compression bench over its CPU budget
   The first compression bench ran 18 periods of 900 MHz at a 5 ps step for
   each of its 12 powers and took 262 s of CPU at tt, over its 4-minute budget.
   It now runs 14 periods at an 8 ps step and takes 110 s, with P1dB moving
   from -18.36 to -18.37 dBm at tt.

Model
~~~~~

The model bench (``benches/model.py``) fits ``model/arona_lna.va`` from the
core and the buffer alone, each fed by ideal current sources. The currents
come from the bias block and the DAC alone at the calibrated code, with each
pin held at the level that the core or buffer takes at the design currents.
The Y-parameters of the two blocks are cascaded, and the noise of the core is
taken at source resistances of 50 and 100 ohm with the buffer's input
capacitance on OUT. The failures below were met in its first runs at tt
(``signoff sim signoff/arona.toml model --corner tt``).

Bias currents with the wrong sign
   The first fit missed Y21 by 100%. ngspice gives a source's current from its
   positive node through the source, so the currents read from the pin
   sources came out negated, and the ideal sources then pulled the core and
   buffer off. Sinks now take the negated current and sources the current as
   read, and a current of the wrong sense stops the bench.

Y21 of an inverting two-port
   The gain fit assumed Y21 = -gm / (1 + jf/fp). A current drawn into the
   output port as the input rises is a positive Y21 for an inverting stage,
   and the core's Y21 is +166 mS at 100 MHz. The fit now takes +gm, and the
   Verilog-A output draws gm V into RFOUT.

Noise plot names after .ac
   ``setplot noise1`` failed in the port bench because ngspice numbers plots
   across analyses, so the first noise spectrum after two .ac runs is not
   noise1. Every deck now uses ``setplot previous`` right after ``noise``,
   which selects the spectrum ahead of the integrated plot.

Input conductance rising with frequency
   A plain gin and cin missed S11 by up to 1.0 dB and NF by -0.58 dB at
   1.6 GHz, although S21 at 900 MHz was within 0.04 dB. The input conductance
   of the cascade rises from 19.3 to 25.9 mS over the band, because the gate
   resistance and the Miller gain's phase put a loss in series with the input
   capacitance. The model now has a series resistance rcin (about 25 ohm at
   tt), and its noise voltage sits behind the input admittance, at the
   sensing gates, as M2's noise does. The NF errors fell to 0.14 dB at most.

Rollett K of a unilateral model
   ``model/records.py`` first printed K and abs(Delta) of the model and
   stopped on an infinite K. The model has S12 = 0 by construction, so it is
   unconditionally stable and neither figure says anything. Both were dropped
   from the records.

Planted faults of the model and the search
   The circuit fault that must move a model figure is a slip outside the
   block fit: ``tests/faults/out_wire_load_in_pf.patch`` types the estimated
   wire load on OUT as 30 pF instead of 30 fF. On a patched copy,
   ``signoff sim signoff/arona.toml model --corner tt`` gave 22.29 dB of
   s21_error_db (S21 of the path -4.42 dB against 17.88 dB from the model,
   whose fit did not move). A slip inside a fitted block, such as a smaller
   RL, is carried into the model by the fit, so it is left to the RF rows
   (DR14 in the design review); no such slip was run. The logic fault ``tests/faults/sar_test_with_az.patch`` raises
   TEST on the edge where AZ falls, and ``tests/logic/run.py`` on a patched
   copy counted 629 failed checks against none on the clean search.

Flow
~~~~

``flow/run.sh`` takes the search through OpenROAD-flow-scripts with
``flow/config.mk`` and ``flow/arona_sar.sdc``. The flow itself never failed.

Antenna count from an empty log
   The first script read the antenna count from the detailed router's antenna
   report, which is empty when nothing violates. It now reads
   ``detailedroute__antenna__violating__nets`` from the route metrics, and a
   missing or non-numeric metric stops the script.

conb_1 spacing
   Each stage of the flow starts a new OpenROAD session, so a placement
   padding set once is lost. The padding of conb_1 is loaded before every
   stage that legalises or inserts antenna diodes.

Crossings
---------

The RF benches and the whole bench were run once at the crossings of the
specification's ranges with ``make crossings`` (``benches/crossings.toml``),
on the extracted core and buffer with the other blocks as schematics. Every
locked row is met there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 min
     - S11 max
     - NF max
     - P1dB
     - VDD gain
     - Code
     - Rin
     - Whole gain
   * - ss, 1.62 V, -40 C, R low
     - 15.20 dB
     - -8.81 dB
     - 3.17 dB
     - -19.92 dBm
     - -12.45 dB
     - 9
     - 49.6 ohm
     - 17.05 dB
   * - ss, 1.62 V, 85 C, R low
     - 13.62 dB
     - -8.39 dB
     - 4.67 dB
     - -19.08 dBm
     - -12.13 dB
     - 26
     - 49.1 ohm
     - 15.57 dB
   * - ff, 1.98 V, -40 C, R high
     - 15.51 dB
     - -8.60 dB
     - 3.08 dB
     - -19.61 dBm
     - -10.31 dB
     - 7
     - 49.3 ohm
     - 17.77 dB

The supply gain at ff, -40 C and high R has the thinnest margin of the set,
0.3 dB. There the drains of M3 and M2p, which carry VDD ripple into OUT, see
the highest load resistance, and the fast devices have the highest drain
conductance.

Mismatch
--------

The trim bench's 20 fixed-seed samples ran once at each hot corner with
``make mismatch``, on the extracted core and buffer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rin min
     - Rin max
     - Rin mean
     - Rin sigma
     - Codes
     - Code mean
   * - ss_hot
     - 45.5 ohm
     - 50.4 ohm
     - 48.4 ohm
     - 1.45 ohm
     - 22 to 31
     - 25.8
   * - ff_hot
     - 46.3 ohm
     - 51.6 ohm
     - 49.9 ohm
     - 1.47 ohm
     - 21 to 29
     - 24.0

Every sample stays inside 42.5 to 57.5 ohm. One sample at ss_hot ends on
code 31 with the lowest Rin of the set (45.5 ohm): its replica reads high
against its own core, and the search spends the top of the range on that
mismatch. The mean at ss_hot sits 3% below 50 ohm, because the replica does
not see the inverter's Miller loading of RFIN, which lowers Rin at 200 MHz.

Noise shares
------------

``make noise-shares`` runs ``benches/noise_shares.py`` on the schematic at
every locked corner, because device names do not survive extraction. Each
entry is a group's share of F - 1 at 0.2, 0.9 and 1.6 GHz, referred to the
290 K source. The sink groups Ms with its resistors and its bias devices, and
the rest holds the buffer, RL, the bias filters and the wires. The groups add
up to F - 1 from inoise within 0.0001%.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - M1
     - .016 .021 .037
     - .058 .066 .089
     - .017 .024 .040
     - .002 .004 .011
     - .007 .012 .026
   * - M2n
     - .317 .366 .481
     - .401 .489 .686
     - .226 .270 .370
     - .226 .250 .309
     - .468 .524 .660
   * - M2p
     - .073 .086 .114
     - .095 .118 .167
     - .054 .065 .090
     - .050 .057 .072
     - .108 .126 .160
   * - M3
     - .053 .061 .081
     - .065 .080 .112
     - .037 .044 .061
     - .043 .047 .058
     - .082 .092 .117
   * - sink
     - .282 .283 .291
     - .290 .293 .301
     - .197 .198 .205
     - .242 .242 .247
     - .362 .362 .368
   * - R1
     - .208 .206 .205
     - .249 .246 .244
     - .154 .152 .150
     - .169 .167 .167
     - .260 .258 .258
   * - rest
     - .078 .064 .101
     - .080 .083 .145
     - .047 .044 .074
     - .080 .050 .069
     - .144 .106 .153
   * - NF
     - 3.07 3.20 3.64 dB
     - 3.50 3.76 4.38 dB
     - 2.38 2.55 2.99 dB
     - 2.58 2.59 2.87 dB
     - 3.86 3.94 4.38 dB

M1's channel noise, which would be the largest share of a plain common-gate
input, stays at 0.002 to 0.09, so the cancellation holds at every corner. Its
share grows with frequency because the M3 path lags the M2 path. M2n is the
largest share, and it rises at 1.6 GHz as the input pole and the pole at Y
take signal gain away before OUT while M2n's own noise reaches OUT directly.

CPU time of each bench
----------------------

Measured once with ``/usr/bin/time signoff sim signoff/arona.toml BENCH --corner tt``
(the trim bench with ``--samples 2``) and ``/usr/bin/time signoff run
signoff/CONFIG.toml`` on this machine, as user plus system seconds of the
whole command, with the core and buffer simulated from their extracted
layouts (DR13). Each command bench includes its own calibration run.

.. list-table::
   :header-rows: 1

   * - Bench or configuration
     - CPU at tt
     - Runs in a full sign-off
   * - whole
     - 138 s
     - 5 corners
   * - sparams
     - 117 s
     - 5 corners
   * - noise
     - 100 s
     - 5 corners
   * - supply
     - 99 s
     - 5 corners
   * - compression
     - 223 s
     - 5 corners
   * - startup
     - 49 s
     - 5 corners, and 5 more for the planted bias fault
   * - trim
     - 224 s for 2 samples, about 112 s a sample
     - 20 samples at tt
   * - model
     - 106 s
     - 5 corners, and 5 more for the planted wire-load fault
   * - logic
     - 1 s
     - once, and once more for the planted logic fault
   * - flow (``flow/run.sh``, two threads)
     - 99 s
     - once
   * - ``signoff/arona_core.toml`` (DRC, LVS, extraction, core_gain at 3
       corners, the layout fault)
     - 124 s
     - once
   * - ``signoff/arona_buffer.toml``
     - 8 s
     - once

A full sign-off therefore takes about 7,400 CPU seconds (124 CPU minutes)
with the model, the flow and their faults, against 58 CPU minutes on the
schematics of the first landing. ``.ci/run`` took 1,248 s of wall time on
this machine's 8 cores from a clean clone of the commit that added the model
and the flow, with an empty HOME, against 711 s before them. One extracted trim sample takes 112 s against about
100 s on the schematic, because the core's MOS capacitors are drawn as 50 um
fingers and the core extracts to 418 MOS instances, so the fallback of a
finger-merged netlist through ``extracted =`` was not needed.
