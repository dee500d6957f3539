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
   VSS, and M3 at L = 0.16 um. On the third landing's sign-off run of
   ``.ci/run``, with the core and buffer extracted, the worst figures were S21 13.27 dB (ff_hot),
   NF 4.79 dB (ss_hot), P1dB -20.55 dBm (ss_cold) and supply gain -10.82 dB
   (ff_cold), against 12.3 dB and 4.60 dB for S21 and NF on the first
   landing's schematic. The schematic that matched that drawing gave NF
   4.38 dB at ss_hot (``make noise-shares``), so extraction adds about
   0.4 dB, most of it through the bottom-plate parasitics of the coupling
   MIMs. The NF stretch row of 4.5 dB was met on the schematic and missed by
   0.29 dB extracted. M2n's own noise is the largest share at ss_hot (see
   "Noise shares"), and a larger gm2 needs more current through M2s, which
   has no headroom left at 1.62 V. The next section takes the margin
   further.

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

Core margin for the differential mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A stage behind OUT inherits the core's margins, so the core was reworked
before the balun went in. The targets, on the extracted core at the five
locked corners and the three crossings, were NF at most 4.5 dB, the gain
from VDD to OUT 3 dB lower than the third landing's, input P1dB at least
-21 dBm, S21 at least 13 dB, S11 toward -10 dB, and at most 32 mW at tt in
the single-ended mode.

Where the noise and the ripple come from
   At ss_hot and 1.6 GHz the gain to OUT had fallen 6 dB from its 100 MHz
   value. The input node loses 1.8 dB, because the Miller capacitance of
   M2n and M2p (about 1 pF of RFIN's 1.55 pF) and the phase lag of the
   inverter's gain add a shunt conductance, and the pole at Y (about
   1.6 GHz) takes the M3 path down. A 40 fF load on G3 or a 30 fF load on
   Y cost 0.14 to 0.18 dB of NF at 1.6 GHz in hand runs of the schematic
   with estimated layout parasitics; the same load on OUT cost nothing.
   The gain from VDD to OUT peaks at 10 MHz. At ss_hot half of it is the
   drain conductance of M3 and its gate tracking Y through Cc3 at only
   0.964, and half is M2s's drain conductance reaching OUT through TOP and
   M2p; at ff, 1.98 V, -40 C, R high it is mostly M3. RL hardly matters,
   because the drains and CL (133 ohm at 10 MHz) set OUT's impedance there.

The attempts below were chosen from hand sweeps of the schematic with
estimated layout parasitics (scratch runs, not kept) and then run with
``signoff sim benches/crossings.toml sparams noise supply --schematic``
at all eight corners and ``compression`` at ss_hot, ss_cold and ff_hot, each
on a copy of the project with the attempt's netlists. A schematic run
prints about 0.3 dB less NF and 1 dB more S21 than the extracted core. The
supply column is the gain from VDD to RFOUT, which these runs print.

.. list-table::
   :header-rows: 1

   * - Run
     - S21 min
     - S11 max
     - NF max
     - VDD to RFOUT
     - P1dB
   * - third landing, schematic
     - 14.50 dB (ff_hot)
     - -8.61 dB
     - 4.39 dB (ss_hot, R low)
     - -10.82 dB (ff_cold, R high)
     - -21.62 dBm (ss_cold)
   * - 1: M3 at 105 um and M3/210, RFOUT at 0.45 V
     - 14.73 dB
     - -8.39 dB
     - 4.30 dB (ff_hot)
     - -11.46 dB (ff_cold, R high)
     - -21.21 dBm
   * - 2: as 1, M1c with 2 um fingers, Rcas 5.1 kohm
     - 14.83 dB
     - -8.34 dB
     - 4.25 dB (ff_hot)
     - -11.22 dB (ss_hot)
     - -21.30 dBm
   * - 3: as 2, ripple cancellation XCk
     - 14.74 dB
     - -8.02 dB
     - 4.29 dB (ff_hot)
     - -13.01 dB (ss_hot)
     - -21.22 dBm
   * - 3, extracted (``sparams noise supply compression`` at eight corners)
     - 13.62 dB (ff_hot)
     - -7.84 dB (ss_hot, R low)
     - 4.52 dB (ff_hot)
     - -12.67 dB (ss_hot)
     - -20.28 dBm (ss_cold)

1. M3 at 37 to 40 uA/um. A narrower M3 with more current (W = 105 um
   instead of 160 um, mirror ratio 210 instead of 150) puts less gate and
   Miller capacitance on Y and has less drain conductance. The larger
   gm3·R1 over-cancels M1 a little more, which lowers the share of M2n.
   In the same step RFOUT moved from 0.3 to 0.45 V (Rb of 9 kohm), because
   the buffer's sink left saturation on the negative swing: the buffer alone
   compressed by 0.4 dB at -22 dBm at ss_cold, and P1dB was -21.9 dBm with
   the new M3 before the change and -20.5 dBm after it, in hand runs.
2. M1c with 2 um fingers. Its drain capacitance on Y falls by a third. Its
   larger VGS pulled D1 down until M1 left saturation at code 31 at ss_hot,
   so Rcas went from 3.9 to 5.1 kohm, which puts the cascode gate 0.2 V
   above M1's gate; the replica's M1cr and Rcas follow.
3. Ripple cancellation. XCk, 0.1 pF of MIM from VDD to G2N, makes M2n sink
   the ripple current that M3 and M2s push into OUT. It lowered the supply
   gain by 1.8 dB at ss_hot and by 2 to 4 dB elsewhere, and costs 0.07 pF on
   RFIN (S11 0.3 dB) and about 0.04 dB of NF. Other ways of reaching 3 dB
   were tried by hand and set aside: M3 at L = 0.2 or 0.25 um lowered the
   supply gain but added 0.2 to 1 dB of NF, a second CL of 60 pF gave 0.8
   to 1.3 dB for about 12,000 um^2, M2s at L = 0.7 um gave 0.5 dB more for
   40% more area, and a capacitor from VDD to G3 cannot raise G3's tracking
   above one and only loaded Y.

The core keeps attempt 3 with one trim: M3's mirror ratio is 195
(M3d W = 0.54 um), which brings the single-ended power at tt from 32.0 to
31.5 mW. Against the targets, on the extracted core in the sign-off run of
``.ci/run`` (commit 091e22f) and ``make crossings`` (see "Crossings"):

.. list-table::
   :header-rows: 1

   * - Target
     - Third landing
     - Now
     - Verdict
   * - NF at most 4.5 dB
     - 4.79 dB (ss_hot)
     - 4.55 dB (ff_hot, and ss, 85 C, R low)
     - missed after three attempts; best 4.52 dB extracted (attempt 3 before M3's trim to M3/195)
   * - Gain from VDD to OUT 3 dB lower
     - -8.66 dB (ss_hot)
     - -11.69 dB (ss_hot)
     - met, 3.0 dB lower
   * - Input P1dB at least -21 dBm
     - -20.55 dBm (ss_cold)
     - -20.02 dBm (ss_cold)
     - met
   * - S21 at least 13 dB
     - 13.27 dB (ff_hot)
     - 13.52 dB (ff_hot)
     - met
   * - S11 toward -10 dB
     - -8.28 dB (ff_hot)
     - -7.90 dB (ss, 85 C, R low)
     - missed, moved away from -10 dB (below)
   * - Power at tt at most 32 mW
     - 29.1 mW
     - 31.5 mW
     - met

The third landing's gain from VDD to OUT was measured on a copy of that
landing whose ``supply`` bench also prints v(OUT)
(``signoff sim benches/crossings.toml supply`` at the eight corners): -8.66 dB
at ss_hot and -9.64 dB at ff, 1.98 V, -40 C, R high. The -7.3 dB that the
plan estimated for that crossing was the RFOUT figure plus the follower's
3 dB, but part of RFOUT's ripple comes from the buffer itself.

The block benches of the changed blocks at tt (``make blocks``, schematic)
print:

.. list-table::
   :header-rows: 1

   * - Block bench
     - Figures
   * - ``core.sp``
     - 17.5 mA; gm of M1 18.7 mS, M2n 68.1 mS, M2p 24.2 mS, M3 15.7 mS; OUT
       at 0.48 V, TOP at 1.19 V
   * - ``buffer.sp``
     - 7.70 mA, RFOUT at 0.451 V
   * - ``balun.sp``
     - 9.28 mA; gain -0.45 dB at 0.1, 0.9 and 1.6 GHz; imbalance -0.18 dB
       and phase error -0.77 degrees at 1.6 GHz; R_n 66 to 67 ohm; 390 fF on
       IN while on, 37.7 fF while off, and 0.2 nA
   * - ``dac.sp``
     - 14.75 to 52.66 uA on IDAC_CORE, LSB 1.223 uA, largest DNL 0.004 LSB

On the drawn blocks alone, ``signoff run signoff/arona_core.toml`` gives a
core gain from RFIN to OUT of 18.96 dB at ff_hot (at least 17.6 dB), and
``signoff/arona_buffer.toml`` a buffer gain of -3.15 dB at ss_hot (at least
-4.15 dB), in the sign-off of ``.ci/run``.

S11 moved away from the stretch row. Every step that lowers NF at
1.6 GHz here (more M3 current, a faster Y) raises the inverter's gain and
so its Miller capacitance on RFIN, and XCk adds its own 0.07 pF. Smaller
coupling capacitors (4 pF instead of 5 pF) or a narrower M2n gave S11 back
(-8.45 to -8.8 dB) for 0.1 to 0.2 dB of NF in hand runs, so the NF row
was given priority.

Sink out of saturation at ss_hot
   At ss_hot and the top codes the sink Ms has 0.15 V across it against a
   VDSAT of 0.21 V, so the 40:1 ratio of the sink falls to 0.94 at
   46 uA. The replica's sink, which also carries ITEST/2, leaves
   saturation earlier, from about 35 uA. The search closes the loop round
   both, and every corner and mismatch sample lands inside the Rin window,
   but this is a likely part of why the mean Rin at ss_hot sits 3% below
   50 ohm. It is not fixed here: more headroom for the sink needs RFIN
   higher, and with it less room for M1 and M1c under R1.

Input P1dB under -22 dBm at ss_cold on the schematic
   The first compression bench read 8 periods of 900 MHz that began 6.7 ns
   after the tone started. Under a large tone the DC blocks, the follower's
   gate and sink bias and the core's bias filters move the operating point
   for about 100 ns, so those periods showed a gain that had not yet
   compressed. The bench also judged the extracted blocks, whose gain is
   about 1 dB lower than the schematic's, while the specification names the
   schematic transient. With the operating point settled, the schematic gave
   -22.36 dBm at ss_cold with DIFF low (code 8), against at least -22 dBm,
   where the old bench had printed -19.97 dBm on the extracted blocks
   (``signoff sim signoff/arona.toml compression --corner ss_cold`` with the
   new bench on the old circuit).

   Each run of the bench is now one staircase of tone powers, -40 dBm and
   then steps of 2 dB, with 20 ns of settling before the small-signal reading,
   100 ns before the first large step and 80 ns before each later one. Every
   reading fits two windows of 6 periods, and a run whose two windows differ
   by more than 0.01 dB fails; 60 ns before each later step was too short for
   the old circuit at ss_cold, whose reading moved 0.011 dB. Single tones
   settled for 300 ns at a 20 ps step limit, read over 54 periods and
   interpolated between 1 dB steps, gave -22.34 dBm on the same schematic at
   ss_cold, and the staircase reads -22.36 dBm. A 40 ps step limit read P1dB 0.05 dB high, so the step limit
   stays at 20 ps. Rows ``ip1db_dbm`` and ``diff_ip1db_dbm`` judge the
   schematic, which runs on the code that the search reached on the extracted
   blocks, and ``ip1db_extracted_dbm`` holds the extracted blocks to the same
   limit with DIFF low. With DIFF high the extracted blocks are not run in the
   sign-off, because with that fourth staircase ``.ci/run`` took 1,974 s of
   wall time (commit be52c91), over the 30 minutes that CI aims at. That run
   gave -19.00, -19.26, -19.89, -18.81 and -18.24 dBm at tt, ss_hot,
   ss_cold, ff_cold and ff_hot for OUTP - OUTN on the extracted blocks.

   Most of the compression was at the output. The follower's sink runs at
   140 x IB_BUF, and IB_BUF, from the constant-gm core, fell by a quarter
   from tt to ss and -40 C, so the sink carried 5.5 mA (7.4 mA at tt) against
   the 4.5 mA peak that
   -3 dBm into 50 ohm asks for, with RFOUT at 0.32 V. This and the other
   currents and levels below come from .op runs of the RF path on the
   schematic at the calibrated code of each corner. Three attempts were
   run as schematic staircases with the bench's decks by hand, before the
   settling times were shortened to the ones above (P1dB on the schematic,
   DIFF low):

   1. Rb of 11 kohm instead of 9 kohm, to lift RFOUT and with it the sink's
      headroom: -21.90 dBm at ss_cold and -21.24 dBm at ss_hot, too little
      margin.
   2. IB_BUF of 13 units from bpc (65 uA at tt): -21.50 dBm at ss_cold and
      -21.12 dBm at ss_hot. It costs 4.1 mW at tt (an .op of the RF path),
      the follower's gate-bias source XMpm leaves saturation at ss_hot and
      ff_hot (0.37 V across it against a VDSAT of 0.42 V at ss_hot), and the
      gain from VDD to RFOUT at ss_hot was -12.85 dB against -13.58 dB for
      attempt 3 (``signoff sim signoff/arona.toml supply --schematic``).
   3. IB_BUF from the bp mirror, which follows IREF instead of the
      constant-gm core: -21.33 dBm at ss_cold and -21.36 dBm at ss_hot, with
      the sink at 7.8 mA and RFOUT at 0.39 V at ss_cold, for 0.2 mW at tt.

   Attempt 3 is kept. Its ten units moved to the east end of the bp row of
   the bias layout, and bpc reaches its pad at XMkick on metal 2. It costs
   start-up time: bp now slews ten more PMOS gates down from VDD with its
   10 uA when EN rises, and the start-up at ss_hot went from 0.911 to
   0.975 us on the extracted blocks (``startup``). At ff_hot the follower
   runs at 6.9 mA instead of 9.3 mA, so S21 fell from 13.52 to 13.24 dB and
   NF rose from 4.53 to 4.57 dB there (``sparams`` and ``noise`` at ff_hot).

Balun
~~~~~

The balun (``spice/arona_balun.spice``) turns OUT into OUTP and OUTN for
a following mixer while DIFF is high. It is a split-load phase splitter:
one PMOS XM (36 units of 10/0.18 um) with 25 ohm from VDD to its source
(OUTP) and 25 ohm from its drain (OUTN) to VSS. The same current flows
in both loads, so the amplitude balance comes from the topology, and with
gm·R near one VDD ripple reaches both outputs alike. An lvt NMOS switch
(W = 70 um, on with DIFF) connects OUT to a 7.2 pF coupling MIM, so the
balun loads OUT with 38 fF while it is off; a minimum PMOS parks the gate at
VDD. The gate is biased through 25 kohm from a replica unit of XM at 1/36
of its current, fed from IB_BAL (50 uA into the pin) through an NMOS
mirror. A 0.5 pF MIM on OUTP matches its time constant to OUTN's.

The plan's default, an undegenerated NMOS pair driven at one gate, did not
fit the dynamic range within 11 mA: with a 10 mA tail and 35 mS it gave
R_n = 126 ohm and 1 dB compression near 0.3 V at OUT, and R_n of 100 ohm
needs gm of at least 42 mS (the kit's gamma came out near 1.25), which with
a 0.4 V peak input swings about 17 mA. The split-load stage is the plan's
alternative, a follower and an inverting stage, in one device. The
outputs sit at different DC levels (OUTP about 1.4 to 1.8 V, OUTN about
0.15 to 0.25 V), so the mixer's input must be AC-coupled.

Hand budget, checked on the block with a 100 ohm and 0.9 pF source on IN
(``benches/blocks/balun.sp`` and runs of that bench at each corner):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Design
   * - Input noise resistance
     - at most 100 ohm
     - 88 ohm at ss_hot: XM 43% (gm 38.8 mS), the drain resistor 31%, the
       input switch 25% (27 ohm there), so R_n is about
       (gamma/gm + R_D + R_on)/G^2 and adds 0.13 to F - 1
   * - 1 dB compression at OUT
     - at least 0.4 V peak
     - beyond 0.44 V at every corner (0.3 to 0.7 dB of drop there); each
       output swings 0.19 V, 7.8 mA in 25 ohm and 1 mA in 0.8 pF against
       8.1 mA of bias at ss_hot, and only one half-cycle nears cutoff
   * - Phase at 1.6 GHz
     - at most 5 degrees in the system
     - the output ratio is -(R_D/R_S)(1 + jw R_S C_S)/[(1 + jw R_D C_D)(1 +
       jw Cgs/gm)] plus about 2w Cgd R of feedthrough; the 0.5 pF on OUTP
       sets R_S C_S to R_D C_D + Cgs/gm, which leaves about 2 degrees as
       Cgs/gm moves with corner. The pair's tail rule does not apply.
   * - Headroom at 1.62 V, ss_hot, R high, 0.44 V peak
     - every device saturated
     - from the .op: OUTP 1.398 V, OUTN 0.222 V, gate 0.267 V; XM has
       Vsg 1.132 V, abs(Vt) 0.765 V, Vdsat 0.35 V and Vsd 1.177 V, and keeps
       0.16 V of margin at the peak; the tightest corner is ff_hot, 0.08 V
   * - Balance at low frequency
     - 1 dB
     - R_D equals R_S and both carry one current; 0.1 to 0.3 dB
   * - Supply
     - differential ripple of the balun alone
     - (1 - gm R_D)/(1 + gm R_D), with gm R_D from 0.91 (ff_hot) to 1.11
       (ff, -40 C, R high); IB_BAL comes from the constant-gm core, whose
       NMOS run in moderate inversion while XM is in strong inversion, so
       gm R_D still moves by about 13% with the resistor corner
   * - Current
     - the balun's rows; 38 mW in DIFF mode at tt
     - 8.8 mA in XM, 0.25 mA in the replica, 50 uA of IB_BAL
   * - Load on OUT while off
     - at most 50 fF
     - 38 fF (35 to 40 fF over the corners); 0.4 pF while on

Balun design failures
   - The undegenerated NMOS pair did not fit, as above.
   - An NMOS split-load stage put VDD ripple on OUTN almost whole through its
     drain load on VDD. The PMOS version has its source load on VDD, where
     the ripple is common to both outputs when gm·R_D is near one.
   - A 1.8 pF coupling capacitor cost 1 dB in the divider with XM's input,
     and Cgs put -22 dB of ripple on the gate. It is 7.2 pF.
   - XM at L = 0.15 um had 3.4 to 6.7 mS of drain conductance, which ate up
     to 1.5 dB and spread the gain over the corners. L is 0.18 um.
   - A replica current that did not follow the resistors left R_n at
     122 ohm at ff_hot; IB_BAL now comes from the constant-gm core.
   - One 360 um XM against a 3.7 um replica moved about 10% apart at the
     corners, for the kit's width-dependent threshold shift; XM is now 36
     units of the replica's size.
   - An nfet_01v8 input switch of 60 um had 30 ohm at ss_hot, 28% of R_n
     and most of the compression. It is an lvt device of 70 um.
   - The gate filter of 100 kohm with the 7.2 pF settled within 1% only
     5 us after DIFF rose, longer than the calibration itself. 25 kohm
     cuts the time constant to 0.18 us, and its noise at the gate is that of
     0.5 ohm at 200 MHz.
   - With EN held low and DIFF high the IP drew 37 uA at tt and 61 uA at
     ff_cold (schematic, the 10 uA reference fed from its own source, as the
     fourth review round found). The
     park device XMpark followed DIFF alone, so with the bias down the gate
     G floated to the replica's diode level, about 0.64 V below VDD, and the
     36 units of XM conducted below threshold. A second minimum PMOS,
     XMpark2, holds G at VDD while EN is low, so XM sits at VSG = 0 in
     standby in both modes; the balun gained an EN port, driven by the
     buffered EN of the top.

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

Redrawing the core for the margin changes
   M3 now has 3.5 um fingers and M1c 2 um fingers. M1c sits 1 um higher
   than M1, so both gate bars stay in line, and its D1, RFIN and Y bands
   were moved to fit the shorter strips. The first Y and RFIN bands left
   0.075 um of metal 1 under the lower via 1 cut of M1c's drains, against
   the 0.085 um that KLayout (via.5a) and Magic ask on the end of a 0.26 um
   strip; raising both bands by 0.01 um fixed it. XCk sits on the end of
   the G2N riser, about 1 fF of added wire, and TOP's metal 4 plate is cut
   back round it. At 0.8 um from Cc3's bottom plate it passed KLayout but
   failed Magic's capm.11 (1.34 um from capm to unrelated metal 3), so it
   moved 0.6 um east. The buffer's longer Rb left its head implant 0.30 and
   0.37 um from the ring's, under psdm.1's 0.38 um, which a p+ band across
   the ring closes. Against the third landing's drawing, Y has 240 fF in
   all (250 fF), G3 273 fF (279 fF), RFIN 491 fF (504 fF), G2N 294 fF
   (288 fF, 4.5 fF of it XCk's own edge) and OUT 111 fF (120 fF), from
   ``signoff extract signoff/arona_core.toml arona_core`` on both drawings.

Leaf blocks drawn
~~~~~~~~~~~~~~~~~

The bias block, DAC, replica, comparator and balun are drawn by
``layout/arona_bias.py``, ``arona_dac.py``, ``arona_replica.py``,
``arona_comparator.py`` and ``arona_balun.py`` on the drawing functions of
``layout/devices.py``. The failures below were found by ``signoff extract``
and ``signoff run`` of each block's own configuration while drawing.

Gate bar over a dummy finger
   On a short row with a dummy finger, ``mos_row`` widened the gate bar to
   0.6 um for its contacts and brought it within 0.1 um of the dummy's poly
   (poly.2 asks 0.21 um); a two-finger row with L = 4 um even overlapped it.
   The bar now stops 0.21 um from a dummy finger. The core's and the
   buffer's drawings are unchanged by this (an XOR of both GDS files before
   and after is empty).

Narrow resistor bars
   The res_high_po marker (rpm) of a bar narrower than 0.87 um was under its
   1.27 um minimum width (rpm.1a) for the 0.35 um bars of the balun and the
   comparator and the 0.69 um bars of the bias block. ``res_bar`` now widens
   the marker to 1.27 um, so bars that narrow need a pitch of at least
   2.11 um (rpm.2); the bias block uses 2.2 um.

Implant gaps between single-finger units
   Units in separate diffusions 0.5 um apart (the DAC array, the bias
   mirrors, the replica's test-current mirror) left 0.25 um between their
   implants, against 0.38 um (psdm.1, nsdm.1). One implant box covers each
   line of units.

Long resistors of the replica
   The replica's R1r (51 um), Rcas (84 um), Rb (200 um), Rg1 and Rgc (43 um)
   and Rgs (86 um) were single bars in the schematic. They are now drawn and
   netlisted as 3, 4, 8, 2, 2 and 4 straight bars in series, each bar
   shortened so that the string keeps the value of the single bar in the
   kit's model within 0.1% (for R1r 12.01 against 12.02 kohm at tt).

Replica test current 1% short
   The replica's row measures the ratio of the test currents into REXT and
   into the replica source. With XMt2 at 24.72 um against XMt1's 24 um the
   ratio was 1.019 at tt on the schematic as well as extracted, not the
   1.03 that the chord correction assumes, so the search settled about 1%
   low in Rin. XMt2 is now 25.12 um (6.28 um fingers), for 1.030 at tt and
   1.031 at ss_hot and ff_hot (``signoff sim signoff/arona_replica.toml
   replica_ratio --schematic``).

Comparator offset after extraction
   The first drawing of the comparator decided right only above 0.1 to
   0.15 mV, while its schematic resolves 15 uV. Runs of the extracted deck
   with chosen parasitics removed found five asymmetries, each fixed: the
   auto-zero delay nets ran beside the second and third stages' gate stubs
   while they still ramped; both end dummies of a six-finger row sat on one
   device's drain (about 2 fF on a2p and a3n only), so each later stage is
   now two mirrored islands; drain bands lay far from their own gate bars;
   the first stage's top gate bar was 2.5 um longer than its bottom one,
   which gave g1p 0.9 fF more to VSS and turned the 20 mV common-mode step
   at TEST into about 20 uV of offset; and mirrored channel tracks had
   unequal lengths. The extracted comparator now decides right at 30 uV at
   tt, ss_hot and ff_hot (``signoff sim signoff/arona_comparator.toml
   comparator_decision --at dstep=30u``), ten times inside its 0.3 mV row.

Rules met while drawing the comparator, bias block and DAC
   KLayout checks MIM bottom-plate spacing on capm grown by 0.14 um even
   between joined plates of one net, so neighbouring MIMs keep their capm
   1.48 um apart (capm.2b). A row with end dummies needs 0.82 um between its
   diffusion and the tap ring, or the dummies' poly pads land on the tap
   (licon.5, poly.5). A lone via landing of 0.4 um has 0.16 um^2 of metal 3,
   under the 0.24 um^2 minimum (m3.6), so landings are 0.5 um square or part
   of a longer wire. The middle of the comparator's preamplifier rows lay
   16 to 17 um from its ring (Magic LU.2), so p+ tap stripes run beside the
   rows. A metal 2 stub at IB_CMP's height merged it with the auto-zero delay
   nets in LVS until the delay capacitor moved.

Planted faults patched on a copy
   After the bias script's variables were renamed, a regenerated fault patch
   held only its schematic hunk; its patched copy then failed LVS instead of
   carrying the slip into the extracted netlist. Both bias patches were made
   again from edits of both files and checked on a copy: each applies, draws,
   matches LVS, and the extracted netlist shows the moved gate.

Rows still labelled schematic
   With all seven blocks drawn, the sign-off's table still read "met on the
   schematic" for every row, because the benches list the kit's
   sky130_fd_sc_hd__buf_2 (the pin receivers and the drivers between the
   search and the analog blocks), which was simulated from the kit's
   netlist. Its [[cell]] entry in ``signoff/arona.toml`` now takes the kit's
   own layout, extracted (``parasitics = "c"``), so every simulated cell is
   extracted and the rows read "met". No run compared the two views of the
   buffer cells bench by bench.

Shorts found by LVS
   In the balun, the gate vias at the west end of XM sat under the OUTP and
   OUTN metal 2 spines of the load bars, an m3 VSS riser crossed the OUTP
   and OUTN pair, and the first park gate's riser overlapped the VDD riser.
   In the replica, the metal 1 link from XM1r's drain to XM1cr's source
   crossed XM1r's source strip, and a gate pad overlapped the next riser.
   Each was moved; LVS matches every block.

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

Trim range narrower than the spread of gm
   With 16 + code units of 1 uA, one of the 20 mismatch samples at ss_hot
   ended on code 31 at 45.5 ohm, and the lowest sample at ff_cold sat on
   code 4 (``make mismatch`` at ss_hot, ff_hot and ff_cold, third landing's
   core). The replica needs 20 to about 48.5 uA over the corners and
   mismatch, which a 1 uA LSB cannot fit between codes 2 and 29. The
   reference diode now has 13 units and each base 12, so the LSB is
   16/13 = 1.23 uA on a base of 14.8 uA (14.8 to 52.9 uA). Every unit stays
   identical, so the bits still track at the corners. Half an LSB is 2.9%
   of the current at code 5 (1.0 ohm of Rin) and 1.3% at code 26
   (0.28 ohm), from ``.ac`` runs at 200 MHz with ideal DAC currents; the old
   LSB gave 3.1% at code 0 and 1.1% at code 31. At code 31, ss and 1.62 V
   the worst unit keeps 97 mV above saturation (180 mV before) and loses
   0.6% of its current, and the IB_DAC pin falls to 0.267 V at ss, -40 C,
   against the 0.25 V that its sink holds. The block bench reads an LSB of
   1.223 uA and a largest DNL of 0.004 LSB (``make blocks``).

IB_BAL switch without overdrive
   An NMOS series switch in the IB_BAL source had too little gate overdrive
   at ss, -40 C and 1.62 V, and IB_BAL fell to 23 uA. It is a PMOS switch
   on the DIFF complement, in its own n-well, because with its body on VDD
   it dropped 0.27 V at tt. An IB_BAL sink cascoded from the constant-gm
   core's NMOS gate left the balun's replica gate at 0.15 V at ss, -40 C;
   IB_BAL is now a PMOS source from bpc, with the NMOS mirror in the
   balun. IB_BUF's own series switch moves IB_BUF by -0.2% at tt and
   -0.5% at ss, -40 C.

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

Whole bench through the mode changes
   The first two-mode whole bench measured the single-ended window 0.5 us
   after DIFF fell. The buffer's bias had not come back (RFOUT still 0.08 V
   below its level), and the power read 33.0 mW against 32.0 mW from an
   .op. The window now ends 1 us after DIFF falls. With the tones on from
   CAL_DONE to the end, the bench took 430 s of CPU at tt instead of 138 s,
   because the 5 ps steps ran through the mode changes; each tone is now a
   pair of sine sources of opposite sign, whole periods apart, that switch
   it on for 0.1 us before each window, and the bench takes about 220 s.

Mismatch samples drawn again by a change of device count
   ngspice draws each instance's mismatch in netlist order, so removing 11
   units from the DAC drew every device after it again (core, replica,
   comparator). A sample number names a different die after such a change,
   so mismatch runs are compared by their spread, not sample by sample.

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

Model error at ss_hot: the fit's bias point
   The model's S21 error had risen to 0.53 dB at ss_hot (0.18 dB before the
   fourth landing), and only there did its S11 and NF errors change sign.
   An .op of the path and of the fit's core alone at ss_hot, code 23, gave
   RFIN at 0.439 V in the path and 0.247 V in the fit, with IB_CAS at
   1.46 V against 1.15 V. The fit held each bias pin of the bias block at
   the level that the core takes at the design current (40 uA for IB_CAS)
   and fed the core alone with the current that the bias block gave there.
   At ss_hot and 1.62 V, IB_CAS's mirror has no cascode and runs near
   triode at that level, so it gave 22.8 uA, and the core alone sat with a
   low cascode stack, RFIN 0.19 V low and the sink deep in triode. The sink's
   own headroom in the path was not the cause. The fit now solves the DC
   operating point of the bias block, the DAC, the core and the buffer
   together (``bias_point`` in ``benches/model.py``) and feeds the core and
   the buffer alone with the pin currents of that solution, so the sink sits
   where it sits in the path. The fit is still made on the blocks alone:
   only their DC pin currents come from the joint .op, and no wire, pad or
   port of the compared path is in it. ``signoff sim signoff/arona.toml
   model`` then gave 0.099 dB at ss_hot (core and buffer extracted), and
   with six blocks extracted 0.086 to 0.130 dB at the five corners, with
   the NF errors at 0.12 dB at most and of one sign at every corner.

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

Planted fault of the mode switching
   ``tests/faults/bias_buffer_on_in_diff.patch`` ties the gates of IB_BUF's
   series switch and of its pull-down to VSS instead of DIFF, a wiring slip
   that leaves the output buffer's 7 mA sink on while the balun drives the
   outputs. No RF row sees it, because the buffer only loads OUT. On a
   patched copy, ``signoff sim signoff/arona.toml whole --corner tt`` gave
   47.83 mW with DIFF high against 34.27 mW on the clean design, which fails
   the 42 mW row power_diff_mw. The fault aims at that row, which runs at tt
   alone, so it costs one whole-bench run.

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

Rows on seven extracted blocks
------------------------------

Against the fourth landing, which had the core and buffer extracted and the
other blocks as netlists with estimated wire loads, the sign-off of
``.ci/run`` with all seven analog blocks and the kit's buffer cells extracted
(commit d7b9c28, the same figures as the first such run at 4b571cd) gave:

.. list-table::
   :header-rows: 1

   * - Row, worst corner
     - Fourth landing
     - Seven blocks extracted
   * - S21
     - 13.52 dB (ff_hot)
     - 13.52 dB (ff_hot)
   * - S11
     - -7.92 dB (ff_hot)
     - -7.98 dB (ff_hot)
   * - NF
     - 4.55 dB (ff_hot)
     - 4.53 dB (ff_hot)
   * - input P1dB
     - -20.02 dBm (ss_cold)
     - -19.98 dBm (ss_cold)
   * - gain from VDD to RFOUT
     - -12.83 dB (ff_hot)
     - -12.60 dB (ff_hot)
   * - differential gain
     - 14.64 dB (ff_hot)
     - 14.30 dB (ff_hot)
   * - differential phase error
     - 1.79 deg (ss_hot)
     - 1.43 deg (ff_hot)
   * - gain from VDD to OUTP - OUTN
     - -11.94 dB (ss_hot)
     - -11.63 dB (ss_hot)
   * - model error
     - 0.53 dB (ss_hot)
     - 0.13 dB (ss_hot)

Three rows lost margin. The differential gain lost 0.34 dB to the balun's
layout, for the reason given under Crossings: the drain-gate and
source-gate wiring of XM and the bottom plate of XCc load OUT with about
80 fF more than the schematic did. The two supply rows lost 0.23 and
0.31 dB. The ``supply`` bench was run at ss_hot and ff_hot with one block at
a time back on its netlist: with the DAC's netlist the rows read 0.17 to
0.30 dB lower, with the bias block's 0.09 to 0.22 dB lower, and the
replica, comparator and balun moved them by 0.07 dB at most. The ripple that
the extracted DAC and bias block add most likely comes through the
capacitance that their wiring adds between VDD and the lines that bias the
core's sink and inverter; it was not traced further. The replica's test ratio
of 1.03 (see "Replica test current 1% short") moved the codes by at most
one (ss_hot 22 instead of 23, ff_hot 20 instead of 21).

Crossings
---------

The RF benches and the whole bench were run once at the crossings of the
specification's ranges with ``make crossings STUDY_JOBS=3``
(``benches/crossings.toml``, 1,415 s) on commit 8119ca2, with all seven
analog blocks and the kit's buffer cells extracted, after IB_BUF moved to
the bp mirror. That commit's compression bench settled 30 ns before the
small-signal reading and 120 ns before the first large step, against 20 and
100 ns now, and read windows of 9 periods instead of 6, which moved P1dB by
at most 0.01 dB at ss_cold. The P1dB
columns give the schematic, which the rows judge, and then the extracted
blocks. Every row of both modes is met there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 min
     - S11 max
     - NF max
     - P1dB, schematic / extracted
     - VDD to RFOUT
     - VDD to OUT
     - Code
     - Rin
     - Whole gain
   * - ss, 1.62 V, -40 C, R low
     - 15.59 dB
     - -8.37 dB
     - 3.00 dB
     - -20.44 / -19.73 dBm
     - -14.62 dB
     - -14.73 dB
     - 8
     - 50.5 ohm
     - 17.33 dB
   * - ss, 1.62 V, 85 C, R low
     - 13.64 dB
     - -7.97 dB
     - 4.56 dB
     - -19.96 / -19.35 dBm
     - -13.89 dB
     - -12.80 dB
     - 23
     - 49.9 ohm
     - 15.34 dB
   * - ff, 1.98 V, -40 C, R high
     - 16.16 dB
     - -8.09 dB
     - 2.86 dB
     - -21.30 / -20.56 dBm
     - -12.94 dB
     - -14.13 dB
     - 7
     - 49.2 ohm
     - 18.25 dB

With DIFF high:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain min
     - Imbalance
     - Phase error
     - S11 max
     - NF max
     - P1dB, schematic / extracted
     - VDD to OUTP - OUTN
     - Rin
     - Whole gain
   * - ss, 1.62 V, -40 C, R low
     - 15.56 dB
     - 0.13 dB
     - 1.44 deg
     - -9.40 dB
     - 3.12 dB
     - -19.61 / -18.78 dBm
     - -12.86 dB
     - 49.8 ohm
     - 18.31 dB
   * - ss, 1.62 V, 85 C, R low
     - 14.15 dB
     - 0.14 dB
     - 1.62 deg
     - -8.69 dB
     - 4.75 dB
     - -18.93 / -18.10 dBm
     - -11.48 dB
     - 49.8 ohm
     - 16.79 dB
   * - ff, 1.98 V, -40 C, R high
     - 16.97 dB
     - 0.28 dB
     - 1.54 deg
     - -9.28 dB
     - 2.95 dB
     - -21.30 / -19.94 dBm
     - -18.29 dB
     - 49.0 ohm
     - 20.05 dB

The thinnest margin of the set is still the differential gain at ss, 85 C,
R low, now 0.15 dB above 14 dB against 0.57 dB before the blocks were drawn.
The balun's extracted layout took it: XM's drain and source wiring couple
9.2 fF and 19.7 fF to its gate G, the bottom plate of XCc puts 58.6 fF on
G, and the drain-gate part is multiplied by the stage's gain of about one,
so the balun loads OUT with roughly 80 fF more than its schematic, which
lowers the pole at OUT and takes the top of the band. The replica's test
ratio, now 1.03, moved the codes and Rin by less than the spread of the
runs. K of the mixed-mode two-port stays above 62 and abs(Delta) below
0.60 at every crossing.

Mismatch
--------

The trim bench's 20 fixed-seed samples ran once at ss_hot, ff_hot and
ff_cold with ``make mismatch``, with all seven analog blocks extracted, the
kit's buffer cells from their netlists, the DAC's LSB of 1.23 uA on a
14.8 uA base and the replica's test ratio of 1.03, with the trim bench at a
1 ns step limit and 0.5 ns breakpoints through its tone window. It has not
been run again since IB_BUF moved to the bp mirror; with that change the
trim bench's 20 samples at tt moved from 46.0 to 53.5 ohm, mean 49.95 ohm, to
46.0 to 53.4 ohm, mean 49.96 ohm (the sign-offs of commits d7b9c28 and
39d28ce).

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
     - 46.3 ohm
     - 52.5 ohm
     - 49.0 ohm
     - 1.62 ohm
     - 19 to 26
     - 22.7
   * - ff_hot
     - 47.4 ohm
     - 54.1 ohm
     - 50.6 ohm
     - 1.60 ohm
     - 18 to 23
     - 20.6
   * - ff_cold
     - 46.5 ohm
     - 56.3 ohm
     - 51.4 ohm
     - 2.84 ohm
     - 5 to 9
     - 6.5

Every sample stays inside 42.5 to 57.5 ohm and at least three codes from
either end of the range (codes 2 to 29). The means moved up by 0.5 to
1.0 ohm against the fourth landing's run (48.5, 49.8 and 50.4 ohm), as the
replica's test ratio went from 1.019 to 1.03; ss_hot now sits 2% below
50 ohm instead of 3%. The thinnest sample is the highest at ff_cold,
1.2 ohm inside the limit. The drawn blocks added dummy devices to the DAC,
the replica and the comparator, so ngspice draws every sample again (see
"Mismatch samples drawn again by a change of device count"), and the two
runs compare by spread only: sigma rose from 2.37 to 2.84 ohm at ff_cold and
stayed near 1.6 ohm at the hot corners.

Standby
-------

With EN held low from power-up the bias block holds every mirror off, the
search sits in reset, and the balun's gate is parked at VDD by XMpark
(DIFF low) or XMpark2 (EN low), so XM sits at VSG = 0 in both modes.
``make standby`` (``benches/standby.sp``), run on commit 8119ca2, runs the
whole circuit with EN low,
the bench clock running, and the 10 uA reference fed from its own source so
that the current from VDD is the IP's own; it reads the mean supply current
over ten clock periods with DIFF high from power-up, then after DIFF falls.
All seven analog blocks and the kit's buffer cells are extracted.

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

Before the repair the fourth landing's schematic drew 37 uA at tt and 61 uA
at ff_cold with DIFF high, as the fourth review round found (not rerun
here). Every corner stays under the 10 uA that the
top's standby rows will hold, with the least margin at ff_hot, where the
subthreshold leakage of the fast devices at 85 C dominates. With the clock
held low, in a run with the comparator and the kit's cells still from their
netlists, ff_hot gave 8.79 and 6.36 uA, so the clock costs about 0.15 uA.
The schematic gives 7.80 and 5.60 uA there with the clock held low, so the
extracted layouts add about 1 uA of junction leakage.

Noise shares
------------

``make noise-shares``, run on commit 8119ca2, runs ``benches/noise_shares.py``
on the schematic at every locked corner, because device names do not survive extraction. Each
entry is a group's share of F - 1 at 0.2, 0.9 and 1.6 GHz, referred to the
290 K source, first at RFOUT with DIFF low, then on OUTP - OUTN with DIFF
high. The sink groups Ms with its resistors and its bias devices, the balun
group holds every device of the balun, and the rest holds the buffer, RL,
the bias filters and the wires. The groups add up to F - 1 from inoise within
0.0001%. With DIFF low the idle balun's share is under 0.00002.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - M1
     - .002 .002 .004
     - .031 .032 .040
     - .007 .007 .010
     - .004 .004 .003
     - .002 .002 .001
   * - M2n
     - .355 .386 .463
     - .447 .503 .638
     - .242 .269 .333
     - .264 .280 .322
     - .538 .575 .673
   * - M2p
     - .078 .087 .105
     - .101 .116 .148
     - .053 .060 .075
     - .057 .062 .072
     - .122 .136 .160
   * - M3
     - .054 .058 .069
     - .065 .072 .092
     - .034 .038 .047
     - .046 .048 .056
     - .093 .099 .116
   * - sink
     - .281 .283 .291
     - .288 .290 .298
     - .197 .199 .206
     - .243 .243 .248
     - .363 .363 .369
   * - R1
     - .185 .186 .190
     - .230 .231 .237
     - .141 .142 .145
     - .142 .142 .145
     - .221 .221 .227
   * - rest
     - .085 .063 .092
     - .085 .081 .132
     - .047 .039 .059
     - .091 .051 .065
     - .172 .121 .165
   * - NF
     - 3.10 3.15 3.45 dB
     - 3.51 3.67 4.12 dB
     - 2.36 2.44 2.73 dB
     - 2.66 2.62 2.81 dB
     - 4.00 4.01 4.33 dB

With DIFF high:

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - M1
     - .002 .002 .004
     - .031 .032 .040
     - .007 .007 .010
     - .004 .004 .003
     - .002 .002 .001
   * - M2n
     - .355 .386 .463
     - .447 .503 .638
     - .242 .269 .333
     - .264 .280 .322
     - .538 .575 .673
   * - M2p
     - .078 .087 .105
     - .101 .116 .148
     - .053 .060 .075
     - .057 .062 .072
     - .122 .136 .160
   * - M3
     - .054 .058 .069
     - .065 .072 .092
     - .034 .038 .047
     - .046 .048 .056
     - .093 .099 .116
   * - sink
     - .281 .283 .291
     - .288 .290 .298
     - .197 .199 .206
     - .243 .243 .248
     - .363 .363 .369
   * - R1
     - .185 .186 .190
     - .230 .231 .237
     - .141 .142 .145
     - .142 .142 .145
     - .221 .221 .227
   * - balun
     - .029 .044 .083
     - .040 .068 .145
     - .017 .029 .063
     - .024 .031 .051
     - .068 .090 .150
   * - rest
     - .061 .036 .048
     - .060 .046 .068
     - .037 .026 .036
     - .068 .029 .034
     - .107 .052 .066
   * - NF
     - 3.11 3.19 3.53 dB
     - 3.54 3.73 4.26 dB
     - 2.38 2.48 2.82 dB
     - 2.66 2.65 2.86 dB
     - 4.00 4.05 4.41 dB

M1's channel noise, which would be the largest share of a plain common-gate
input, stays at 0.001 to 0.040, so the cancellation holds at every corner.
It was 0.002 to 0.089 on the third landing's core; the faster Y lets the M3
path lag the M2 path less at the top of the band. M2n is still the largest
share, and it rises at 1.6 GHz as the input pole and the pole at Y take
signal gain away before OUT while M2n's own noise reaches OUT directly. The
balun adds 0.145 to F - 1 at ss_hot and 1.6 GHz, against the 0.15 that its
input noise resistance budget allows there, and 0.150 at ff_hot; the rest
falls in that mode because the buffer is off.

CPU time of each bench
----------------------

The table gives the time of one run of each bench at tt inside the sign-off
of ``.ci/run`` on a clean clone of commit 39d28ce, read from the times of the
run's own files (its first file when it started, its last output when it
ended). Each run is one ngspice thread, except the compression bench, which
runs its three staircases side by side after its calibration, and signoff
keeps about six runs going on the 8 cores, so these are wall times under that
load, longer than the same run alone. The command benches include their own
calibration run (145 s for the compression bench at tt). Every bench
simulates all seven analog blocks and the kit's buffer cells extracted, and
the compression bench also the blocks' schematics.

.. list-table::
   :header-rows: 1

   * - Bench or configuration
     - Commit 39d28ce
     - Commit d7b9c28
     - Commit 4b571cd
     - Runs in a full sign-off
   * - whole
     - 194 s
     - 139 s
     - 263 s
     - 5 corners, and 1 more for the planted differential power fault
   * - sparams
     - 133 s
     - 96 s
     - 144 s
     - 5 corners
   * - noise
     - 137 s
     - 93 s
     - 134 s
     - 5 corners
   * - supply
     - 143 s
     - 80 s
     - 139 s
     - 5 corners
   * - compression
     - 579 s: calibration, then 434 s for the extracted staircase beside
       282 and 290 s for the two schematic ones
     - 405 s
     - 479 s
     - 5 corners
   * - startup
     - 30 s
     - 28 s
     - 35 s
     - 5 corners, and 5 more for the planted bias fault
   * - trim
     - 90 to 126 s a sample, 108 s on average
     - 79 to 105 s a sample, 88 s on average
     - 157 s a sample on average
     - 20 samples at tt
   * - model
     - 101 s
     - 113 s
     - 176 s
     - 5 corners, and 5 more for the planted wire-load fault
   * - logic
     - 1 s
     - 1 s
     - 1 s
     - once, and once more for the planted logic fault
   * - ``signoff/arona_core.toml``
     - 5 checks in 43 to 56 s each
     - 5 checks in 40 to 48 s each
     - 38 to 45 s each
     - once, beside the main configuration
   * - each of the other six drawn blocks
     - 2 to 17 s a check
     - 4 to 17 s a check
     - 4 to 15 s a check
     - once, beside the main configuration

``.ci/run`` took 1,561 s of wall time from the clean clone with an empty HOME
(spec 1,211 s, faults 338 s), against 1,240 s at commit d7b9c28. The
difference is the compression bench: at ss_cold it took 928 s of CPU
(``/usr/bin/time``, two corners run at once) against 581 s for the old bench
run alone, and its three side-by-side runs slow every other run of the
sign-off. With
a fourth staircase, the extracted blocks with DIFF high, the clean-clone run
of commit be52c91 took 1,974 s (spec 1,555 s), so that staircase was left out
(see "Input P1dB under -22 dBm at ss_cold on the schematic").

Commit d7b9c28 had brought the run down from 1,826 s at commit 4b571cd with
three changes:

- The calibration deck, the whole bench and the trim bench run at a 2 ns step
  limit instead of 1, 0.5 and 0.5 ns. The step is set by the local
  truncation error through the tones, so the whole bench's figures at tt did
  not move (Rin 49.60 ohm, gains 17.39 and 18.97 dB, powers 31.51 and
  34.28 mW), and the codes of the ``supply`` bench at the five corners were
  the same (13, 22, 8, 7 and 20). The trim bench's single tone window is
  short and quiet, and without help it read Rin 0.2 ohm low, so it keeps
  breakpoints every 0.5 ns through that window; three samples at tt then
  read 52.116, 50.674 and 48.893 ohm against 52.116, 50.672 and 48.893 ohm
  at 0.5 ns. Timed with ``/usr/bin/time`` on two samples at tt while only
  the core and buffer were drawn, a trim sample took 171 s of CPU at 0.5 ns
  and 139 s at 1 ns with the breakpoints; with all seven blocks drawn it
  took 102 s at 2 ns with them (three samples). The whole bench at tt, all
  blocks drawn, took 277, 228 and 197 s of CPU at 0.5, 1 and 2 ns.
- The compression bench of that time swept 7 single-ended input powers
  instead of 12; the staircases above have replaced it.
- The drawn blocks' own configurations run beside the main one in
  ``make test``, each into its own log that is printed when it ends.

Drawing the five blocks made every whole-circuit run slower: at the old step
limits the whole bench went from 224 to 263 s at tt and the compression
bench's calibration from about 60 to 128 s. The extracted blocks bring about
1,060 more capacitors and about 90 more devices, most of them tied dummies
(59 in the DAC's ring of dummy units).
