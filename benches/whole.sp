ARONA whole circuit from power-up in both output modes, then 200 and 900 MHz tones
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/arona_bias.spice
.include ../spice/arona_dac.spice
.include ../spice/arona_core.spice
.include ../spice/arona_buffer.spice
.include ../spice/arona_balun.spice
.include ../spice/arona_replica.spice
.include ../spice/arona_comparator.spice
.include ../spice/arona_top.spice

* supply ramp with EN low, then EN and the bench clock
VDD vdd 0 pwl(0 0 200n {vdd})
VEN en_src 0 pwl(0 0 400n 0 401n {vdd})
REN en_src en 50
VCLK clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
RCLK clk_src clk 50

* DIFF high from power-up, low from 4.3 to 5.3 us, then high again
* The buffer's bias needs about 0.8 us to come back, so the single-ended window ends 1 us after DIFF falls.
VDIFF diff_src 0 pwl(0 0 200n {vdd} 4.3u {vdd} 4.301u 0 5.3u 0 5.301u {vdd})
RDIFF diff_src diff 50

* RF port: 50 ohm, 1 nF DC block (settles in 0.2 us, so the core is biased well before the tones), pad
* -30 dBm tones in the two 0.1 us windows that end at 4.3 and 5.3 us
* Each window is a tone switched on and a tone of opposite sign switched on 0.1 us later. Both
* tones are whole periods apart, so they cancel exactly, and the mode changes run without RF.
V200 src1 t200a 0 sin(0 20m 200meg 4.2u)
V200off t200a t200b 0 sin(0 -20m 200meg 4.3u)
V200on t200b t200c 0 sin(0 20m 200meg 5.2u)
V200end t200c tone 0 sin(0 -20m 200meg 5.3u)
V900 tone t900a 0 sin(0 20m 900meg 4.2u)
V900off t900a t900b 0 sin(0 -20m 900meg 4.3u)
V900on t900b t900c 0 sin(0 20m 900meg 5.2u)
V900end t900c 0 0 sin(0 -20m 900meg 5.3u)
RS1 src1 p1 50
CB1 p1 pad 1n
CPAD pad 0 150f

* output port and the mixer input on each differential output
CB2 rfout p2 1n
RS2 p2 0 50
XCMIXP outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCMIXN outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* reference current and resistor
IIREF vdd iref 10u
RREXT rext 0 2k

* device under test
XTOP vdd 0 pad rfout outp outn iref rext clk en diff cal_done arona_top
CDONE cal_done 0 10f

.tran 5p 5.7u 0 2n
.meas tran cal_done_s when v(cal_done)='vdd/2' rise=1
.meas tran code0_v find v(xtop.code0) at=4.29u
.meas tran code1_v find v(xtop.code1) at=4.29u
.meas tran code2_v find v(xtop.code2) at=4.29u
.meas tran code3_v find v(xtop.code3) at=4.29u
.meas tran code4_v find v(xtop.code4) at=4.29u
.meas tran supply_diff_a avg i(VDD) from=4.2u to=4.3u
.meas tran supply_a avg i(VDD) from=5.2u to=5.3u

* code bits and CAL_DONE through both mode changes
.meas tran code0_low min v(xtop.code0) from=4.2u to=5.7u
.meas tran code0_high max v(xtop.code0) from=4.2u to=5.7u
.meas tran code1_low min v(xtop.code1) from=4.2u to=5.7u
.meas tran code1_high max v(xtop.code1) from=4.2u to=5.7u
.meas tran code2_low min v(xtop.code2) from=4.2u to=5.7u
.meas tran code2_high max v(xtop.code2) from=4.2u to=5.7u
.meas tran code3_low min v(xtop.code3) from=4.2u to=5.7u
.meas tran code3_high max v(xtop.code3) from=4.2u to=5.7u
.meas tran code4_low min v(xtop.code4) from=4.2u to=5.7u
.meas tran code4_high max v(xtop.code4) from=4.2u to=5.7u
.meas tran cal_done_low min v(cal_done) from=4.2u to=5.7u

* One run only: ngspice -b runs the circuit again after the control block unless it quits,
* and the search's VVP image can't be started twice.
.control
set num_threads=1
run
set filetype=ascii
write tones.raw v(src1) v(p1) v(p2) v(outp) v(outn) v(tone) v(en) v(diff) v(cal_done) v(xtop.code4) v(xtop.code3) v(xtop.code2) v(xtop.code1) v(xtop.code0) v(xtop.az) v(xtop.test) v(xtop.latch) v(xtop.vrep) v(xtop.vext)
quit
.endc
.end
