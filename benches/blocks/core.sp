ARONA core block bench, loaded by the output buffer
.param vdd=1.8 idac=29.5u
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/arona_core.spice
.include ../../spice/arona_buffer.spice

* source and port: 50 ohm, DC block, 150 fF pad
VS src 0 dc 0 ac 1
RS src p1 50
CB1 p1 pad 1n
CPAD pad 0 150f

* output port
CB2 rfout p2 1n
RL p2 0 50

* supply and bench bias currents, trimmed code 12 of the DAC
VDD vdd 0 {vdd}
IDAC vdd idac {idac}
IINV inv 0 50u
IM3 m3 0 20u
ICAS vdd cas 40u
IBUF vdd buf 50u

* device under test and its load
XCORE vdd 0 pad out idac inv m3 cas arona_core
XBUF vdd 0 out rfout buf arona_buffer

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
print idd_ma v(pad) v(out) v(xcore.y) v(xcore.top)
print @m.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcore.xm2n.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcore.xm2p.msky130_fd_pr__pfet_01v8[gm] @m.xcore.xm3.msky130_fd_pr__pfet_01v8[gm]

ac lin 3 200meg 1.6g
let s21_db = db(2*v(p2))
let s11_db = db(2*v(pad)-1)
let rin_ohm = real(v(pad)/(1-v(pad))*50)
let gain_out_db = db(v(out)/v(pad))
print s21_db s11_db rin_ohm gain_out_db

noise v(p2) VS lin 3 200meg 1.6g
setplot noise1
let nf_db = db(inoise_spectrum/sqrt(4*1.380649e-23*300.15*50))
print nf_db
quit
.endc
.end
