ARONA output buffer block bench
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/arona_buffer.spice

* source: the core output, about 90 ohm
VS src 0 dc 0.75 ac 1
RSRC src in 90

* output port
CB2 rfout p2 1u
RL p2 0 50

* supply and bench bias current
VDD vdd 0 {vdd}
IBUF vdd buf 50u

* device under test
XBUF vdd 0 in rfout buf arona_buffer

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
print idd_ma v(rfout) v(xbuf.fg) v(buf)
ac lin 3 100meg 1.6g
let gain = mag(v(p2)/v(in))
let zin_ohm = mag(v(in)/((v(src)-v(in))/90))
print gain zin_ohm
quit
.endc
.end
