Resistor star three-port with a transconductance, driven from each port in turn
V1 in1 0 dc 0 ac 1
Rsource1 in1 p1 50
V2 in2 0 dc 0 ac 0
Rsource2 in2 p2 50
V3 in3 0 dc 0 ac 0
Rsource3 in3 p3 50

* star of unequal arms to a grounded centre
R1 p1 c 10
R2 p2 c 30
R3 p3 c 75
Rcentre c 0 100

* 5 mS from p1 to p2 only, so that S21 differs from S12
Gforward p2 0 p1 0 5m

.control
set num_threads=1

* drive port 1, then port 2, then port 3
ac dec 1 1e6 1e8
alter @V1[acmag] = 0
alter @V2[acmag] = 1
ac dec 1 1e6 1e8
alter @V2[acmag] = 0
alter @V3[acmag] = 1
ac dec 1 1e6 1e8

* write the three plots into one ASCII raw file
set filetype=ascii
set appendwrite
setplot ac1
write star_three_port.raw v(p1) v(p2) v(p3)
setplot ac2
write star_three_port.raw v(p1) v(p2) v(p3)
setplot ac3
write star_three_port.raw v(p1) v(p2) v(p3)
quit
.endc
.end
