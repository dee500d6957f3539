* ARONA bias start-up from enable
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/arona_bias.spice

* Trapezoidal integration leaves a slowly decaying error of a few percent on the
* branch currents of this circuit, so the settling figure needs gear.
.option method=gear

* source and port
Iref 0 iref 10u
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Ren en_src en 1k

* supply
VDD vdd 0 {vdd}

* device under test
Xbias vdd 0 iref en ib_inv ib_m3 ib_cas ib_buf ib_dac ib_rep ib_cmp itest arona_bias

* sink loads, PMOS diodes from the supply
Vm_inv vdd s_inv 0
XLinv ib_inv ib_inv s_inv vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ VDD - 0.75 V at 50 uA
Vm_m3 vdd s_m3 0
XLm3 ib_m3 ib_m3 s_m3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ VDD - 0.75 V at 20 uA
Vm_test vdd s_test 0
XLtest itest itest s_test vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ VDD - 0.75 V at 10 uA
Vm_dac vdd s_dac 0
XLdac_0 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ DAC reference diode, 16 units
XLdac_1 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_2 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_3 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_4 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_5 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_6 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_7 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_8 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_9 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_10 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_11 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_12 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_13 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_14 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_15 ib_dac ib_dac s_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source loads, NMOS diodes and stacks to ground
Vm_buf s_buf 0 0
XLbuf ib_buf ib_buf s_buf 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 0.71 V at 50 uA
Vm_cmp s_cmp 0 0
XLcmp ib_cmp ib_cmp s_cmp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 0.70 V at 20 uA
Vm_cas s_cas 0 0
XLcas1 ib_cas ib_cas m_cas 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ cascode-gate stack, 1.1 V at 10 uA
XLcas2 m_cas m_cas s_cas 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vm_rep s_rep 0 0
XLrep1 ib_rep ib_rep m_rep 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ cascode-gate stack, 1.1 V at 10 uA
XLrep2 m_rep m_rep s_rep 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* analysis
.control
set num_threads=1
save v(en) i(vm_inv) i(vm_m3) i(vm_cas) i(vm_buf) i(vm_dac) i(vm_rep) i(vm_cmp) i(vm_test)
tran 1n 3u 0 2n

* measures
* The final value is the mean over the last 200 ns. An output that is still
* outside 1% of it in that window, or that never turned on, has not settled.
let ven = v(en)
let high = ven gt ven[length(ven)-1]/2
let t_en = vecmin(time*high + 1 - high)
let tail = time ge 2.8u
let last = 0
let settled = 1
foreach load vm_inv vm_m3 vm_cas vm_buf vm_dac vm_rep vm_cmp vm_test
  let current = i($load)
  let final = mean(current*tail)/mean(tail)
  let outside = abs(current - final) gt 0.01*abs(final)
  let t_out = vecmax(outside*time)
  let later = time gt t_out
  let t_in = vecmin(time*later + 1 - later)
  let us = (t_in - t_en)*1e6
  let ua = final*1e6
  echo "$load: $&ua uA, within 1% after $&us us"
  if abs(final) lt 1e-6
    let settled = 0
  end
  if t_out ge 2.8u
    let settled = 0
  end
  if t_in gt last
    let last = t_in
  end
end
if settled eq 1
  let settle = (last - t_en)*1e6
  echo "settle_us = $&settle"
else
  echo "an output did not settle"
end
.endc
.end
