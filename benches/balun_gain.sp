ARONA balun alone, differential gain into the mixer load at 900 MHz
.param vdd=1.8

* source: the core output, 100 ohm || 0.9 pF in Thevenin form, at its 0.45 V level
VS src 0 dc 0.45 ac 1
RS src in 100
CS in 0 0.9p

* mixer loads
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* supply, DIFF, EN and bench bias current into IB_BAL
VDD vdd 0 {vdd}
VDIFF diff 0 {vdd}
VEN en 0 {vdd}
IBAL vdd bal 50u

* device under test
XBAL vdd 0 in outp outn bal diff en arona_balun

.control
set num_threads=1
op
let balun_ma = -i(vdd)*1e3
let outp_v = v(outp)
let outn_v = v(outn)
print balun_ma outp_v outn_v

* gain from IN to OUTP - OUTN
ac lin 1 900meg 900meg
let gain_db = db((v(outp)-v(outn))/v(in))
let imbalance_db = db(mag(v(outp))/mag(v(outn)))
print gain_db imbalance_db
quit
.endc
.end
