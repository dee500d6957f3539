* ARONA comparator block bench

* source and port
.param vdd=1.8
.param dstep=0.3m
.param itest=10u
.param rdelta={dstep/itest}
.param edge=150p

* Replica source 0.45 V behind 2 kohm +- rdelta. The bench switch shorts
* Rsign in bits 1 and 3, so bits 0 and 2 step INP by +dstep against INN and
* bits 1 and 3 by -dstep. It moves only while AZ is high and TEST is low,
* when no current flows in the replica resistance.
Vrep rep0 0 0.45
Rrep rep0 repm {2000-rdelta}
Rsign repm INP {2*rdelta}
Ssign repm INP sign 0 sign_switch
.model sign_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
Vsign sign 0 PULSE(0 1 620n 1n 1n 399n 800n)
Crep INP 0 300f
Brep 0 INP I={itest}*v(test)/{vdd}

* external resistor and its test current
Rext INN 0 2000
Bext 0 INN I={itest}*v(test)/{vdd}

* AZ, TEST and LATCH, one bit every 400 ns
Vaz az_source 0 PULSE({vdd} 0 300n {edge} {edge} {300n-edge} 400n)
Raz az_source AZ 100
Vtest test_source 0 PULSE(0 {vdd} 400n {edge} {edge} {200n-edge} 400n)
Rtest test_source test 100
Vlatch latch_source 0 PULSE(0 {vdd} 500n {edge} {edge} {100n-edge} 400n)
Rlatch latch_source LATCH 100

* bias
Ib 0 IB_CMP 20u

* supply
Vdut vdd_dut 0 {vdd}
Vload vdd_load 0 {vdd}

* device under test
.include ../../spice/arona_comparator.spice
Xdut vdd_dut 0 INP INN AZ LATCH IB_CMP OUT arona_comparator

* load
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Xload OUT 0 0 vdd_load vdd_load load_out sky130_fd_sc_hd__buf_2
Cw_out OUT 0 10f $ estimated wire load

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Tighten reltol, because the decision rests on microvolt differences at the
* preamplifier input.
.options reltol=1e-4

* analysis
.control
set num_threads=1
save v(AZ) v(LATCH) v(OUT) v(test) v(vdd_dut) i(Vdut)
tran 20p 1.9u 0 0.2n

* measures
let vhalf = 0.5*v(vdd_dut)[0]
let sampled = 1
let toggled = 1

* Sample OUT on each LATCH falling edge and again 50 ns later, when only
* the SR latch holds the decision. A failed measure leaves -1.
let sample0 = -1
let sample1 = -1
let sample2 = -1
let sample3 = -1
let hold0 = -1
let hold1 = -1
let hold2 = -1
let hold3 = -1
meas tran sample0 find v(OUT) at=599n
meas tran sample1 find v(OUT) at=999n
meas tran sample2 find v(OUT) at=1399n
meas tran sample3 find v(OUT) at=1799n
meas tran hold0 find v(OUT) at=650n
meas tran hold1 find v(OUT) at=1050n
meas tran hold2 find v(OUT) at=1450n
meas tran hold3 find v(OUT) at=1850n
let samples = vector(8)
let samples[0] = sample0
let samples[1] = sample1
let samples[2] = sample2
let samples[3] = sample3
let samples[4] = hold0
let samples[5] = hold1
let samples[6] = hold2
let samples[7] = hold3
if vecmin(samples) lt -0.5
  echo "error: OUT not sampled"
  let sampled = 0
end
let bit0 = sample0 gt vhalf
let bit1 = sample1 gt vhalf
let bit2 = sample2 gt vhalf
let bit3 = sample3 gt vhalf
let held0 = hold0 gt vhalf
let held1 = hold1 gt vhalf
let held2 = hold2 gt vhalf
let held3 = hold3 gt vhalf
echo "decisions for +dstep -dstep +dstep -dstep: $&bit0 $&bit1 $&bit2 $&bit3"
echo "held 50 ns after LATCH falls:              $&held0 $&held1 $&held2 $&held3"
let out_pos = bit0 and bit2 and held0 and held2
let out_neg = bit1 or bit3 or held1 or held3

* Time the decision on bits 1 to 3, where OUT toggles if the bits are right.
let t_decide = vector(3)
let index = 0
while index lt 3
  let delay = -1
  let edge_number = index + 2
  let window = 900n + 400n*index
  meas tran delay trig v(LATCH) val=$&vhalf rise=$&edge_number targ v(OUT) val=$&vhalf td=$&window cross=1
  let t_decide[index] = delay
  let index = index + 1
end
let t_decide_ns = 1e9*vecmax(t_decide)
if vecmin(t_decide) lt 0
  echo "error: OUT did not toggle on bits 1 to 3"
  let toggled = 0
end

* Take the static current with TEST high before LATCH, and the mean over bit 2.
let idd_quiet = 1
let idd_bit = 1
meas tran idd_quiet avg i(Vdut) from=1250n to=1295n
meas tran idd_bit avg i(Vdut) from=1000n to=1400n
let idd_static_ua = -1e6*idd_quiet
let idd_avg_ua = -1e6*idd_bit

if sampled eq 1
  echo "out_pos = $&out_pos"
  echo "out_neg = $&out_neg"
end
if toggled eq 1
  echo "t_decide_ns = $&t_decide_ns"
end
if idd_quiet lt 0.5
  echo "idd_static_ua = $&idd_static_ua"
end
if idd_bit lt 0.5
  echo "idd_avg_ua = $&idd_avg_ua"
end

* Turn the bias off and check that only leakage remains.
alter Ib dc=0
tran 20p 300n 0 0.5n
let idd_off = 1
meas tran idd_off avg i(Vdut) from=100n to=290n
let idd_off_na = -1e9*idd_off
if idd_off lt 0.5
  echo "idd_off_na = $&idd_off_na"
end
.endc

.end
