* ARONA current DAC testbench
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/arona_dac.spice

* Trapezoidal integration leaves a slowly decaying error on the branch currents.
.option method=gear

* source and port
Ibias ib_dac 0 16u
Vcode0 code0_src 0 pwl(0.0n 0 300.0n 0 300.2n {vdd} 400.0n {vdd} 400.2n 0 500.0n 0 500.2n {vdd} 600.0n {vdd} 600.2n 0 700.0n 0 700.2n {vdd} 800.0n {vdd} 800.2n 0 900.0n 0 900.2n {vdd} 1000.0n {vdd} 1000.2n 0 1100.0n 0 1100.2n {vdd} 1200.0n {vdd} 1200.2n 0 1300.0n 0 1300.2n {vdd} 1400.0n {vdd} 1400.2n 0 1500.0n 0 1500.2n {vdd} 1600.0n {vdd} 1600.2n 0 1700.0n 0 1700.2n {vdd} 1800.0n {vdd} 1800.2n 0 1900.0n 0 1900.2n {vdd} 2000.0n {vdd} 2000.2n 0 2100.0n 0 2100.2n {vdd} 2200.0n {vdd} 2200.2n 0 2300.0n 0 2300.2n {vdd} 2400.0n {vdd} 2400.2n 0 2500.0n 0 2500.2n {vdd} 2600.0n {vdd} 2600.2n 0 2700.0n 0 2700.2n {vdd} 2800.0n {vdd} 2800.2n 0 2900.0n 0 2900.2n {vdd} 3000.0n {vdd} 3000.2n 0 3100.0n 0 3100.2n {vdd} 3200.0n {vdd} 3200.2n 0 3300.0n 0 3300.2n {vdd} 3400.0n {vdd} 3400.2n 0 3600.0n 0 3600.2n {vdd})
Rcode0 code0_src code0 1k
Vcode1 code1_src 0 pwl(0.0n 0 400.0n 0 400.2n {vdd} 600.0n {vdd} 600.2n 0 800.0n 0 800.2n {vdd} 1000.0n {vdd} 1000.2n 0 1200.0n 0 1200.2n {vdd} 1400.0n {vdd} 1400.2n 0 1600.0n 0 1600.2n {vdd} 1800.0n {vdd} 1800.2n 0 2000.0n 0 2000.2n {vdd} 2200.0n {vdd} 2200.2n 0 2400.0n 0 2400.2n {vdd} 2600.0n {vdd} 2600.2n 0 2800.0n 0 2800.2n {vdd} 3000.0n {vdd} 3000.2n 0 3200.0n 0 3200.2n {vdd} 3400.0n {vdd} 3400.2n 0 3600.0n 0 3600.2n {vdd})
Rcode1 code1_src code1 1k
Vcode2 code2_src 0 pwl(0.0n 0 600.0n 0 600.2n {vdd} 1000.0n {vdd} 1000.2n 0 1400.0n 0 1400.2n {vdd} 1800.0n {vdd} 1800.2n 0 2200.0n 0 2200.2n {vdd} 2600.0n {vdd} 2600.2n 0 3000.0n 0 3000.2n {vdd} 3400.0n {vdd} 3400.2n 0 3600.0n 0 3600.2n {vdd})
Rcode2 code2_src code2 1k
Vcode3 code3_src 0 pwl(0.0n 0 1000.0n 0 1000.2n {vdd} 1800.0n {vdd} 1800.2n 0 2600.0n 0 2600.2n {vdd} 3400.0n {vdd} 3400.2n 0 3600.0n 0 3600.2n {vdd})
Rcode3 code3_src code3 1k
Vcode4 code4_src 0 pwl(0.0n 0 1800.0n 0 1800.2n {vdd} 3400.0n {vdd} 3400.2n 0 3600.0n 0 3600.2n {vdd})
Rcode4 code4_src code4 1k

* supply
VDD vdd 0 {vdd}

* device under test
Xdac vdd 0 ib_dac code0 code1 code2 code3 code4 idac_core idac_rep arona_dac

* loads, the sink diodes of the core and the replica
Vm_core idac_core core_d 0
XLcore core_d core_d core_s 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 0.74 V at 14.7 uA, 1.11 V at 52.7 uA
XRcore core_s 0 0 sky130_fd_pr__res_high_po w=1.41 l=25.8   $ 6 kohm degeneration
Vm_rep idac_rep rep_d 0
XLrep rep_d rep_d rep_s 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRrep rep_s 0 0 sky130_fd_pr__res_high_po w=1.41 l=25.8

* analysis
.control
set num_threads=1
save i(vm_core) i(vm_rep) v(code4)
tran 0.1n 3900n 0 1n
linearize

* measures
* The linearized grid is 0.1 ns. Each code is read 5 ns before the next step.
let core = vector(32)
let rep = vector(32)
let k = 0
while k lt 32
  let index = 2000 + (k + 1)*1000 - 50
  let core[k] = i(vm_core)[index]
  let rep[k] = i(vm_rep)[index]
  let k = k + 1
end
let idac_core_0_ua = core[0]*1e6
let idac_core_15_ua = core[15]*1e6
let idac_core_16_ua = core[16]*1e6
let idac_core_31_ua = core[31]*1e6
let idac_rep_0_ua = rep[0]*1e6
let idac_rep_15_ua = rep[15]*1e6
let idac_rep_16_ua = rep[16]*1e6
let idac_rep_31_ua = rep[31]*1e6
print idac_core_0_ua idac_core_15_ua idac_core_16_ua idac_core_31_ua
print idac_rep_0_ua idac_rep_15_ua idac_rep_16_ua idac_rep_31_ua

* differential nonlinearity against the end-point LSB
let lsb = (core[31] - core[0])/31
let dnl = vector(31)
let k = 0
while k lt 31
  let dnl[k] = (core[k+1] - core[k])/lsb - 1
  let k = k + 1
end
let lsb_ua = lsb*1e6
let dnl_max_lsb = vecmax(abs(dnl))
let step_min_ua = vecmin(core[1,31] - core[0,30])*1e6
print lsb_ua dnl_max_lsb step_min_ua

* settling to 1% of the final current after the carry 15 to 16 and the step 0 to 31
let current = i(vm_core)
let high = v(code4) gt vecmax(v(code4))/2
let settle = vector(2)
let starts = vector(2)
let starts[0] = 1800n
let starts[1] = 3600n
let k = 0
while k lt 2
  let look = (time gt starts[k] - 10n) * (time lt starts[k] + 90n)
  let t_step = vecmin(time*look*high + 1 - look*high)
  let final = current[floor(starts[k]/0.1n) + 900]
  let window = (time gt t_step) * (time lt starts[k] + 90n)
  let outside = window * (abs(current - final) gt 0.01*abs(final))
  let t_out = vecmax(outside*time)
  let settle[k] = (t_out + 0.1n - t_step)*1e9
  let k = k + 1
end
let settle_carry_ns = settle[0]
let settle_full_ns = settle[1]
print settle_carry_ns settle_full_ns
.endc
.end
