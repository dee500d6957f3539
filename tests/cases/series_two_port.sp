Series resistor two-port driven from each port in turn
V1 in1 0 dc 0 ac 1
Rsource1 in1 p1 50
Rseries p1 p2 50
Rsource2 p2 in2 50
V2 in2 0 dc 0 ac 0

.control
set num_threads=1

* drive port 1, then port 2
ac dec 1 1e6 1e8
alter @V1[acmag] = 0
alter @V2[acmag] = 1
ac dec 1 1e6 1e8

* write both plots into one ASCII raw file
set filetype=ascii
set appendwrite
setplot ac1
write series_two_port.raw v(p1) v(p2)
setplot ac2
write series_two_port.raw v(p1) v(p2)
quit
.endc
.end
