ARONA replica alone, ratio of the test currents into REXT and into the replica source
.param vdd=1.8

* supply and bench currents: ITEST sunk as the bias block sinks it
VDD vdd 0 {vdd}
ITS its 0 10u

* The column and the sink are held off (IB_REP and IDAC_REP at zero), so that the current switched
* into the replica source leaves through XRvr into VREP, where a source at the REXT level reads it.
VIDR idr 0 0
VIREP irep 0 0
VREP vrep 0 0.45
VREXT rext 0 0.45

* TEST high through a logic driver's resistance
VT test_src 0 {vdd}
RT test_src test 1k

* device under test, VEXT open
XREP vdd 0 idr irep its test rext vrep vext arona_replica

.control
set num_threads=1
op
let replica_ua = i(vrep)*1e6
let rext_ua = i(vrext)*1e6
let test_ratio = rext_ua/replica_ua
print replica_ua rext_ua test_ratio
quit
.endc
.end
