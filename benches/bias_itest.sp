* ARONA bias alone, ITEST mirrored from the 10 uA reference
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/arona_bias.spice

* Trapezoidal integration leaves a slowly decaying error on the branch currents.
.option method=gear

* source and port: the reference from its own source, EN high after 100 ns, DIFF low
Iref 0 iref 10u
Ven en 0 pwl(0 0 100n 0 101n {vdd})
Vdiff diff 0 0

* supply, with the loads on a supply of their own
VDD vdd 0 {vdd}
Vload vload 0 {vdd}

* device under test
Xbias vdd 0 iref en diff ib_inv ib_m3 ib_cas ib_buf ib_bal ib_dac ib_rep ib_cmp itest arona_bias

* sink loads, PMOS diodes from the load supply
Vm_inv vload s_inv 0
XLinv ib_inv ib_inv s_inv vload sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ VDD - 0.75 V at 50 uA
Vm_m3 vload s_m3 0
XLm3 ib_m3 ib_m3 s_m3 vload sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ VDD - 0.75 V at 20 uA
Vm_test vload s_test 0
XLtest itest itest s_test vload sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ VDD - 0.75 V at 10 uA
Vm_dac vload s_dac 0
XLdac_0 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ DAC reference diode, 13 units
XLdac_1 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_2 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_3 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_4 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_5 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_6 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_7 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_8 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_9 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_10 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_11 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac_12 ib_dac ib_dac s_dac vload sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source loads, NMOS diodes and stacks to ground
Vm_buf s_buf 0 0
XLbuf ib_buf ib_buf s_buf 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 0.71 V at 50 uA
Vm_bal s_bal 0 0
XLbal ib_bal ib_bal s_bal 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 0.71 V at 50 uA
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
save i(vdd) i(vm_inv) i(vm_m3) i(vm_cas) i(vm_buf) i(vm_bal) i(vm_dac) i(vm_rep) i(vm_cmp) i(vm_test)
tran 1n 2u 0 2n
linearize

* measures
* The linearized grid is 1 ns, so index 1900 reads 1.8 us after EN rose.
let itest_ua = i(vm_test)[1900]*1e6
let ib_rep_ua = i(vm_rep)[1900]*1e6
let ib_dac_ua = i(vm_dac)[1900]*1e6
let ib_cas_ua = i(vm_cas)[1900]*1e6
let ib_cmp_ua = i(vm_cmp)[1900]*1e6
let ib_inv_ua = i(vm_inv)[1900]*1e6
let ib_m3_ua = i(vm_m3)[1900]*1e6
let ib_buf_ua = i(vm_buf)[1900]*1e6
let ib_bal_na = abs(i(vm_bal)[1900])*1e9
print itest_ua ib_rep_ua ib_dac_ua ib_cas_ua ib_cmp_ua
print ib_inv_ua ib_m3_ua ib_buf_ua ib_bal_na
.endc
.end
