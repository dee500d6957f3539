ARONA balun block bench
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/arona_balun.spice

* source: the core output, 100 ohm || 0.9 pF in Thevenin form, at its 0.45 V level
VS src 0 dc 0.45 ac 1
RS src in 100 noisy=0
CS in 0 0.9p

* mixer loads
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* supply, DIFF and bench bias current into IB_BAL
VDD vdd 0 {vdd}
VDIFF diff 0 {vdd}
IBAL vdd bal 50u

* device under test
XBAL vdd 0 in outp outn bal diff diff arona_balun

.control
set num_threads=1

* operating point, DIFF high
op
let idd_ma = -i(vdd)*1e3
print idd_ma v(outp) v(outn) v(xbal.g) v(xbal.rg) v(bal)

* gain, imbalance and phase error, 0.1 to 1.6 GHz in 100 MHz steps
ac lin 16 100meg 1.6g
let gd = (v(outp)-v(outn))/v(in)
let gain = db(gd)
let imb = db(v(outp)/v(outn))
let pherr = 180/pi*cph(-v(outp)/v(outn))
let yin = (v(src)-v(in))/100/v(in)
let cin = real(imag(yin)/(2*pi*frequency)) - 0.9p
let gain_db_01 = gain[0]
let gain_db_09 = gain[8]
let gain_db_16 = gain[15]
let imbalance_db_01 = imb[0]
let imbalance_db_09 = imb[8]
let imbalance_db_16 = imb[15]
let phase_error_deg_01 = pherr[0]
let phase_error_deg_09 = pherr[8]
let phase_error_deg_16 = pherr[15]
let cin_on_ff_02 = cin[1]*1e15
let cin_on_ff_16 = cin[15]*1e15
print gain_db_01 gain_db_09 gain_db_16
print imbalance_db_01 imbalance_db_09 imbalance_db_16
print phase_error_deg_01 phase_error_deg_09 phase_error_deg_16
print cin_on_ff_02 cin_on_ff_16

* input noise resistance, source resistor noiseless
let gain_sq = mag(gd)^2
noise v(outp,outn) vs lin 16 100meg 1.6g
setplot noise1
let rn = onoise_spectrum^2/(4*1.380649e-23*300.15)/ac1.gain_sq
let rn_ohm_09 = rn[8]
let rn_ohm_16 = rn[15]
print rn_ohm_09 rn_ohm_16
setplot ac1

* DIFF low, with the bias current off as the bias block holds it
alter VDIFF dc = 0
alter IBAL dc = 0
op
let idd_off_ua = -i(vdd)*1e6
let gate_off = v(xbal.g)
print idd_off_ua gate_off
ac lin 16 100meg 1.6g
let yoff = (v(src)-v(in))/100/v(in)
let coff = real(imag(yoff)/(2*pi*frequency)) - 0.9p
let cin_off_ff_02 = coff[1]*1e15
let cin_off_ff_16 = coff[15]*1e15
print cin_off_ff_02 cin_off_ff_16
quit
.endc
.end
