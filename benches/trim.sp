ARONA trim with mismatch, calibration then a 200 MHz tone
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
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

* RF port: 50 ohm, 1 nF DC block (settles in 0.2 us), pad; -30 dBm tone after CAL_DONE
V200 src1 0 sin(0 20m 200meg 4.4u)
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
XTOP vdd 0 pad rfout outp outn iref rext clk en 0 cal_done arona_top
CDONE cal_done 0 10f

* The calibration runs at a 2 ns step limit, as in the calibration deck. Breakpoints every 0.5 ns
* through the tone window keep the 200 MHz phasor's samples as fine as at a 0.5 ns limit: without
* them the window's few steps read Rin about 0.2 ohm low.
VSTEP step 0 pwl(0 0 0.5n 1m 1n 0 r=0) td=4.4u
RSTEP step 0 1meg

.tran 5p 4.5u 0 2n
.meas tran cal_done_s when v(cal_done)='vdd/2' rise=1
.meas tran code0_v find v(xtop.code0) at=4.39u
.meas tran code1_v find v(xtop.code1) at=4.39u
.meas tran code2_v find v(xtop.code2) at=4.39u
.meas tran code3_v find v(xtop.code3) at=4.39u
.meas tran code4_v find v(xtop.code4) at=4.39u

* One run only: ngspice -b runs the circuit again after the control block unless it quits,
* and the search's VVP image can't be started twice.
.control
set num_threads=1
run
set filetype=ascii
write tones.raw v(src1) v(p1)
quit
.endc
.end
