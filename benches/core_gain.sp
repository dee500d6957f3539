* ARONA core alone, voltage gain at 900 MHz with bench bias currents
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/arona_core.spice
.include ../spice/arona_buffer.spice

* source and port: 50 ohm, DC block, 150 fF pad
VS src 0 dc 0 ac 1
RS src p1 50
CB1 p1 rfin 1n
CPAD rfin 0 150f

* supply and bench bias currents
VDD vdd 0 {vdd}
IDAC vdd idac 30u
IINV inv 0 50u
IM3 m3 0 20u
ICAS vdd cas 40u
IBUF vdd buf 50u

* device under test, loaded by the buffer into its 50 ohm port
XCORE vdd 0 rfin out idac inv m3 cas arona_core
XBUF vdd 0 out rfout buf arona_buffer
CB2 rfout p2 1n
RL p2 0 50

.control
set num_threads=1
op
let rfin_v = v(rfin)
let out_v = v(out)
let y_v = v(xcore.y)
let top_v = v(xcore.top)
let core_ma = -i(vdd) * 1e3
print rfin_v out_v y_v top_v core_ma
ac lin 1 900meg 900meg
let gain_db = db(v(out) / v(rfin))
print gain_db
quit
.endc
.end
