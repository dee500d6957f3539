* ARONA trim search through d_cosim

* source and port
* The en rising edge at 200 ns is followed by clock rising edges at 250 ns, 350 ns
* and so on, so bit k is latched at edge 21 + 4*(4 - k) and decided at the next.
* The comparator answers 20 ns after each latch edge with bit k of the target,
* as a comparator does for which cmp = 1 while the trial code is at or below it.
.param target = 21
.param b4 = {floor(target/16) - 2*floor(target/32)}
.param b3 = {floor(target/8) - 2*floor(target/16)}
.param b2 = {floor(target/4) - 2*floor(target/8)}
.param b1 = {floor(target/2) - 2*floor(target/4)}
.param b0 = {target - 2*floor(target/2)}
.csparam target = {target}

Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clk_source clk 50
Ven en_source 0 PWL(0 0 200n 0 200.2n {vdd})
Ren en_source en 50
Vcmp cmp_source 0 PWL(0 0 2270n 0 2270.2n {b4*vdd} 2670n {b4*vdd} 2670.2n {b3*vdd}
+ 3070n {b3*vdd} 3070.2n {b2*vdd} 3470n {b2*vdd} 3470.2n {b1*vdd} 3870n {b1*vdd} 3870.2n {b0*vdd})
Rcmp cmp_source cmp 50

* supply
.param vdd = 1.8

* device under test
Ainput [clk en cmp] [clk_d en_d cmp_d] to_digital
Asearch [clk_d en_d cmp_d] [code4_d code3_d code2_d code1_d code0_d cal_done_d az_d test_d latch_d] search
Aoutput [code4_d code3_d code2_d code1_d code0_d cal_done_d az_d test_d latch_d]
+ [code4 code3 code2 code1 code0 cal_done az test latch] to_analog

* Give the input bridge one threshold, because it reports an unknown level for
* any time point inside a band, and Icarus counts 0 to x to 1 as two clock edges.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model search d_cosim simulation="ivlng" sim_args=["build/arona_sar_cosim.vvp"] delay=100p

* analysis
.control
set num_threads=1

* Move to the project's root, because d_cosim opens the image by a path
* relative to the working folder.
cd $inputdir/../..
tran 1n 4.5u

* measures
* Send each measure's own line to /dev/null, so only the figures below are printed.
let t_en = -1
let t_done = -1
meas tran t_en when v(en)=0.9 rise=1 > /dev/null
meas tran t_done when v(cal_done)=0.9 rise=1 > /dev/null
meas tran c4 find v(code4) at=4.4u > /dev/null
meas tran c3 find v(code3) at=4.4u > /dev/null
meas tran c2 find v(code2) at=4.4u > /dev/null
meas tran c1 find v(code1) at=4.4u > /dev/null
meas tran c0 find v(code0) at=4.4u > /dev/null
let code = 16*(c4 gt 0.9) + 8*(c3 gt 0.9) + 4*(c2 gt 0.9) + 2*(c1 gt 0.9) + (c0 gt 0.9)
let cal_done_us = (t_done - t_en)/1u
echo "code = $&code"
if t_done gt 0
  echo "cal_done_us = $&cal_done_us"
else
  echo "error: cal_done never rose"
end
echo "target = $&target"
quit
.endc

.end
