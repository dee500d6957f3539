* ARONA bias start-up and restart from enable, into the blocks that it feeds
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

* Trapezoidal integration leaves a slowly decaying error of a few percent on the
* branch currents of this circuit, so the settling figure needs gear.
.option method=gear

* enable from a 1 kohm source, low for 1 us between the two starts
VEN en_src 0 pwl(0 0 100n 0 101n {vdd} 1.6u {vdd} 1.601u 0 2.6u 0 2.601u {vdd})
REN en_src en 1k

* RF ports: 50 ohm, DC block, pad
RS1 0 p1 50
CB1 p1 pad 1n
CPAD pad 0 150f
CB2 rfout p2 1n
RS2 p2 0 50

* supply, reference current and resistor
VDD vdd 0 {vdd}
IIREF vdd iref 10u
RREXT rext 0 2k

* bias with DIFF low, with an ammeter on every line
* Each ammeter reads its line's current as positive, whether the bias sinks or sources it.
Xbias vdd 0 iref en 0 b_inv b_m3 b_cas b_buf b_bal b_dac b_rep b_cmp b_test arona_bias
Vm_inv ib_inv b_inv 0
Vm_m3 ib_m3 b_m3 0
Vm_cas b_cas ib_cas 0
Vm_buf b_buf ib_buf 0
Vm_bal b_bal ib_bal 0
Vm_dac ib_dac b_dac 0
Vm_rep b_rep ib_rep 0
Vm_cmp b_cmp ib_cmp 0
Vm_test itest b_test 0

* blocks, the search held in reset: code 16, AZ, TEST and LATCH low
Xdac vdd 0 ib_dac 0 0 0 0 vdd idac_core idac_rep arona_dac
Xcore vdd 0 pad out idac_core ib_inv ib_m3 ib_cas arona_core
Xbuf vdd 0 out rfout ib_buf arona_buffer
Xbal vdd 0 out outp outn ib_bal 0 en arona_balun
XCMIXP outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCMIXN outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
Xrep vdd 0 idac_rep ib_rep itest 0 rext vrep vext arona_replica
Xcmp vdd 0 vrep vext 0 0 ib_cmp cmp arona_comparator

* wires between the blocks, as in the top level
XWIRES 0 vrep vext out ib_inv ib_m3 ib_cas ib_buf ib_bal ib_dac ib_rep ib_cmp itest idac_core idac_rep outp outn arona_wires

* analysis
.control
set num_threads=1
save v(en) i(vm_inv) i(vm_m3) i(vm_cas) i(vm_buf) i(vm_bal) i(vm_dac) i(vm_rep) i(vm_cmp) i(vm_test)
tran 1n 4.6u 0 2n

* find the enable edges at the pin
let ven = v(en)
let high = ven gt ven[length(ven)-1]/2
let t_rise = vecmin(time*high + 1 - high)
let low = (1 - high)*(time gt t_rise)
let t_fall = vecmin(time*low + 1 - low)
let again = high*(time gt t_fall)
let t_again = vecmin(time*again + 1 - again)
let t_end = time[length(time)-1]

* set the windows
* The final value is the mean over the last 200 ns, and a line that still
* drifts by more than 0.1% across them has no final value. A line still outside
* 1% of its final value in the last 100 ns before EN falls, or in the final
* window, has not settled. Windows end 10 ns before an EN edge, because the
* edge couples through the switch gates and moves every line before EN crosses
* VDD/2.
let first = (time ge t_rise)*(time lt t_fall - 10n)
let restart = time ge t_again
let tail = time ge t_end - 200n
let head = (time ge t_end - 200n)*(time lt t_end - 150n)
let foot = time ge t_end - 50n
let off = (time ge t_again - 500n)*(time lt t_again - 10n)

* measure every line
let on = 1
let steady = 1
let down = 1
let first_ok = 1
let restart_ok = 1
let first_last = t_rise
let restart_last = t_again
foreach line vm_inv vm_m3 vm_cas vm_buf vm_dac vm_rep vm_cmp vm_test
  let current = i($line)
  let final = mean(current*tail)/mean(tail)
  let drift = mean(current*foot)/mean(foot) - mean(current*head)/mean(head)
  let outside = abs(current - final) gt 0.01*abs(final)
  let out_first = vecmax(outside*first*time)
  let later = time gt out_first
  let in_first = vecmin(time*later + 1 - later)
  let out_restart = vecmax(outside*restart*time)
  let later = time gt out_restart
  let in_restart = vecmin(time*later + 1 - later)
  let ua = final*1e6
  let off_ua = vecmax(abs(current)*off)*1e6
  let first_us = (in_first - t_rise)*1e6
  let restart_us = (in_restart - t_again)*1e6
  echo "$line: final $&ua uA, $&off_ua uA at most in the last 0.5 us of EN low"
  if final lt 1u
    let on = 0
    echo "$line: did not turn on"
  end
  if abs(drift) gt 0.001*abs(final)
    let steady = 0
    let drift_pc = drift/final*100
    echo "$line: still drifts by $&drift_pc % across the final window"
  end
  if off_ua gt 0.01*ua
    let down = 0
    echo "$line: did not power down"
  end
  if out_first ge t_fall - 100n
    let first_ok = 0
    echo "$line: not within 1% before EN fell"
  else
    echo "$line: within 1% $&first_us us after the first rise"
  end
  if out_restart ge t_end - 200n
    let restart_ok = 0
    echo "$line: not within 1% at the end of the restart"
  else
    echo "$line: within 1% $&restart_us us after the second rise"
  end
  if in_first gt first_last
    let first_last = in_first
  end
  if in_restart gt restart_last
    let restart_last = in_restart
  end
end

* check that IB_BAL stays off with DIFF low, over the final window
let bal_off_ua = mean(abs(i(vm_bal))*tail)/mean(tail)*1e6
echo "bal_off_ua = $&bal_off_ua"

* report each start and the worse of the two
let first_us = (first_last - t_rise)*1e6
let restart_us = (restart_last - t_again)*1e6
let settle = first_us
if restart_us gt settle
  let settle = restart_us
end
if on*steady*first_ok eq 1
  echo "first_us = $&first_us"
end
if on*steady*down*restart_ok eq 1
  echo "restart_us = $&restart_us"
end
if on*steady*down*first_ok*restart_ok eq 1
  echo "settle_us = $&settle"
else
  echo "a bias line did not start, settle, power down or restart"
end
.endc
.end
