ARONA whole circuit from power-up, calibration, then 200 and 900 MHz tones
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/arona_bias.spice
.include ../spice/arona_dac.spice
.include ../spice/arona_core.spice
.include ../spice/arona_buffer.spice
.include ../spice/arona_replica.spice
.include ../spice/arona_comparator.spice
.include ../spice/arona_top.spice

* supply ramp with EN low, then EN and the bench clock
VDD vdd 0 pwl(0 0 200n {vdd})
VEN en_src 0 pwl(0 0 400n 0 401n {vdd})
REN en_src en 50
VCLK clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
RCLK clk_src clk 50

* RF port: 50 ohm, 1 nF DC block (settles in 0.2 us, so the core is biased well before the tones), pad
* -30 dBm tones after CAL_DONE
V200 src1 tone 0 sin(0 20m 200meg 4.4u)
V900 tone 0 0 sin(0 20m 900meg 4.4u)
RS1 src1 p1 50
CB1 p1 pad 1n
CPAD pad 0 150f

* output port
CB2 rfout p2 1n
RS2 p2 0 50

* reference current and resistor
IIREF vdd iref 10u
RREXT rext 0 2k

* device under test
XTOP vdd 0 pad rfout iref rext clk en cal_done arona_top
CDONE cal_done 0 10f

.tran 5p 4.5u 0 0.5n
.meas tran cal_done_s when v(cal_done)='vdd/2' rise=1
.meas tran code0_v find v(xtop.code0) at=4.39u
.meas tran code1_v find v(xtop.code1) at=4.39u
.meas tran code2_v find v(xtop.code2) at=4.39u
.meas tran code3_v find v(xtop.code3) at=4.39u
.meas tran code4_v find v(xtop.code4) at=4.39u
.meas tran supply_a avg i(VDD) from=4.3u to=4.4u

* One run only: ngspice -b runs the circuit again after the control block unless it quits,
* and the search's VVP image can't be started twice.
.control
set num_threads=1
run
set filetype=ascii
write tones.raw v(src1) v(p1) v(p2) v(tone) v(en) v(cal_done) v(xtop.code4) v(xtop.code3) v(xtop.code2) v(xtop.code1) v(xtop.code0) v(xtop.az) v(xtop.test) v(xtop.latch) v(xtop.vrep) v(xtop.vext)
quit
.endc
.end
