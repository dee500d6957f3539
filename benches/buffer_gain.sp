* ARONA output buffer alone, gain into 50 ohm at 900 MHz
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/arona_buffer.spice

* source: the core output, about 90 ohm, at its DC level
VS src 0 dc 0.75 ac 1
RS src in 90

* output port: DC block and 50 ohm
CB rfout p2 1n
RL p2 0 50

* supply and bench bias current
VDD vdd 0 {vdd}
IBUF vdd ib_buf 50u

* device under test
XBUF vdd 0 in rfout ib_buf arona_buffer

.control
set num_threads=1
op
let rfout_v = v(rfout)
let buffer_ma = -i(vdd) * 1e3
print rfout_v buffer_ma
ac lin 1 900meg 900meg
let gain_db = db(v(p2) / v(in))
print gain_db
quit
.endc
.end
