* ARONA current DAC alone, DNL of IDAC_CORE over the 32 codes
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/arona_dac.spice

* source: the bias block's 16 uA sink on IB_DAC
Ibias ib_dac 0 16u

* code drivers, a logic level of 0 or 1 scaled to the supply, through 1 kohm
Vsel0 sel0 0 dc 0
Ecode0 code0_src 0 sel0 0 {vdd}
Rcode0 code0_src code0 1k
Vsel1 sel1 0 dc 0
Ecode1 code1_src 0 sel1 0 {vdd}
Rcode1 code1_src code1 1k
Vsel2 sel2 0 dc 0
Ecode2 code2_src 0 sel2 0 {vdd}
Rcode2 code2_src code2 1k
Vsel3 sel3 0 dc 0
Ecode3 code3_src 0 sel3 0 {vdd}
Rcode3 code3_src code3 1k
Vsel4 sel4 0 dc 0
Ecode4 code4_src 0 sel4 0 {vdd}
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

* analysis: one operating point per code
.control
set num_threads=1
let core = vector(32)
let rep = vector(32)
let code = 0
while code lt 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alter vsel0 dc = bit0
  alter vsel1 dc = bit1
  alter vsel2 dc = bit2
  alter vsel3 dc = bit3
  alter vsel4 dc = bit4
  op
  let core[code] = i(vm_core)
  let rep[code] = i(vm_rep)
  let code = code + 1
end
let ib_dac_31_v = v(ib_dac)

* measures
let idac_core_0_ua = core[0]*1e6
let idac_core_31_ua = core[31]*1e6
let idac_rep_0_ua = rep[0]*1e6
let idac_rep_31_ua = rep[31]*1e6
print idac_core_0_ua idac_core_31_ua idac_rep_0_ua idac_rep_31_ua ib_dac_31_v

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
let rep_to_core_16 = rep[16]/core[16]
print lsb_ua dnl_max_lsb step_min_ua rep_to_core_16
.endc
.end
