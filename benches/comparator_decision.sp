* ARONA comparator alone, decisions on a 0.3 mV input after auto-zero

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

* AZ, TEST and LATCH, one bit every 400 ns, through 100 ohm with 150 ps edges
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
Xdut vdd_dut 0 INP INN AZ LATCH IB_CMP OUT arona_comparator

* load: the kit's buf_2 netlist with its sizes in um, and 10 fF of wire
.subckt load_buf_2 A VGND VNB VPB VPWR X
X0 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 VGND mid X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 VPWR mid X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
Xload OUT 0 0 vdd_load vdd_load load_out load_buf_2
Cw_out OUT 0 10f

* Tighten reltol, because the decision rests on microvolt differences at the
* preamplifier input.
.options reltol=1e-4

* analysis
.control
set num_threads=1
save v(AZ) v(LATCH) v(OUT) v(vdd_dut) i(Vdut)
tran 20p 1.9u 0 0.2n

* measures
let vhalf = 0.5*v(vdd_dut)[0]

* Sample OUT at the end of each LATCH pulse and again 50 ns later, when only
* the SR latch holds the decision. A failed measure leaves -1, read as low.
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

* Count the wrong decisions: OUT high for +dstep (bits 0 and 2), low for -dstep (bits 1 and 3).
let bit0 = (sample0 gt vhalf) and (hold0 gt vhalf)
let bit1 = (sample1 gt vhalf) or (hold1 gt vhalf)
let bit2 = (sample2 gt vhalf) and (hold2 gt vhalf)
let bit3 = (sample3 gt vhalf) or (hold3 gt vhalf)
echo "decisions for +dstep -dstep +dstep -dstep: $&bit0 $&bit1 $&bit2 $&bit3"
let wrong_decisions = (1 - bit0) + bit1 + (1 - bit2) + bit3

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

* Take the static current with TEST high before LATCH, and the mean over bit 2.
let idd_quiet = 1
let idd_bit = 1
meas tran idd_quiet avg i(Vdut) from=1250n to=1295n
meas tran idd_bit avg i(Vdut) from=1000n to=1400n
let idd_static_ua = -1e6*idd_quiet
let idd_avg_ua = -1e6*idd_bit

echo "wrong_decisions = $&wrong_decisions"
if vecmin(t_decide) gt 0
  echo "t_decide_ns = $&t_decide_ns"
else
  echo "OUT did not toggle on bits 1 to 3"
end
if idd_quiet lt 0.5
  echo "idd_static_ua = $&idd_static_ua"
end
if idd_bit lt 0.5
  echo "idd_avg_ua = $&idd_avg_ua"
end
.endc

.end
