ARONA replica block bench: test step against REXT
.param vdd=1.8 code=13
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/arona_replica.spice

* supply and bench currents: IDAC_REP at the code plus half an LSB
VDD vdd 0 {vdd}
IDR vdd idr {(12.5+code)*16u/13}
IREP vdd irep 10u
ITS its 0 10u

* test control and the external resistor
VT test 0 0
RX rext 0 2k

* device under test, comparator inputs open
XREP vdd 0 idr irep its test rext vrep vext arona_replica

.control
set num_threads=1
op
let low = v(xrep.xr)
print v(xrep.xr) v(xrep.d1r) v(xrep.yr) v(idr) v(its)
alter VT dc=1.8
op
print v(xrep.xr) v(rext)
quit
.endc
.end
