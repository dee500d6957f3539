ARONA standby: supply current with EN held low from power-up, in both output modes
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/arona_bias.spice
.include ../spice/arona_dac.spice
.include ../spice/arona_core.spice
.include ../spice/arona_buffer.spice
.include ../spice/arona_balun.spice
.include ../spice/arona_replica.spice
.include ../spice/arona_comparator.spice
.include ../spice/arona_top.spice

* supply ramp, EN held low, the bench clock running
VDD vdd 0 pwl(0 0 200n {vdd})
VEN en 0 0
VCLK clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
RCLK clk_src clk 50

* DIFF high from power-up, low from 2.5 us
VDIFF diff_src 0 pwl(0 0 200n {vdd} 2.5u {vdd} 2.501u 0)
RDIFF diff_src diff 50

* RF ports at rest: 50 ohm through the bench DC blocks, pad
RS1 p1 0 50
CB1 p1 pad 1n
CPAD pad 0 150f
CB2 rfout p2 1n
RS2 p2 0 50
XCMIXP outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCMIXN outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* The 10 uA reference has a supply of its own, so that the current from VDD is the IP's own.
VREF vref 0 pwl(0 0 200n {vdd})
IIREF vref iref 10u
RREXT rext 0 2k

* device under test
XTOP vdd 0 pad rfout outp outn iref rext clk en diff cal_done arona_top
CDONE cal_done 0 10f

* analysis, then the mean supply current over ten clock periods in each mode
* One run only: the search's VVP image can't be started twice.
.control
set num_threads=1
tran 1n 4.5u
meas tran supply_high avg i(VDD) from=1.5u to=2.5u
meas tran supply_low avg i(VDD) from=3.5u to=4.5u
let standby_diff_high_ua = -supply_high*1e6
let standby_diff_low_ua = -supply_low*1e6
print standby_diff_high_ua standby_diff_low_ua
quit
.endc
.end
