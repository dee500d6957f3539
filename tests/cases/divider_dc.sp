Resistive divider DC sweep
V1 in 0 dc 0
Rtop in out 1k
Rbottom out 0 3k

.control
set num_threads=1
dc V1 0 1 0.25
set filetype=ascii
write divider_dc.raw v(out) i(V1)
quit
.endc
.end
