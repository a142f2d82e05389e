HAUSH power-down current with the bench phases running
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/references.spice
.include $ROOT/benches/include/phases.spice
.include $ROOT/spice/haush.spice
.include $ROOT/build/flow/haush_ctrl_standby.spice
vdd vdd 0 {vdd}
vpd pd 0 {vdd}
vlow low 0 0
vincm incm 0 0.9
vinp inp_s incm sin(0 0.5 730k)
vinn inn_s incm sin(0 -0.5 730k)
rinp inp_s vinp 50
rinn inn_s vinn 50
xip vinp vinn outp outn vcmi vcmo ph1 ph1e ph2 low pd low low low low low low comp vdd 0 haush

.control
* Three periods of the phases from 0.3 us stand for the time average. At
* ff_hot they gave the currents of ten periods from 1 us within 0.3%.
set num_threads=1
save i(vdd)
tran 0.5n 0.9u 0 2n

* analog IP
let supply = -i(vdd)
let average = 0
meas tran average avg supply from=0.3u to=0.9u
let analog_ua = 1e6 * average

* controller clock path
let clock_supply = -i(vstandby_clock)
let clock_average = 0
meas tran clock_average avg clock_supply from=0.3u to=0.9u
let clock_ua = 1e6 * clock_average

* controller cells in their power-down states
* Each of these currents is constant after its cell's 40 ns prelude, so the
* plain mean of the samples in the window stands for its time average.
let window = time ge 0.3u
let static = 0
foreach type $standby_types
  let count = standby_count_{$type}
  let clocked = standby_clock_{$type}
  let states = standby_states_{$type}
  let index = 0
  while index < states
    set state = "$&index"
    let leak = -mean(i(vstandby_{$type}_{$state}) * window) / mean(window)
    let static = static + leak * standby_weight_{$type}_{$state}
    let index = index + 1
  end
  echo "count_$type = $&count"
  if clocked > 0
    echo "clock_count_$type = $&clocked"
  end
end
let static_ua = 1e6 * static

let current_ua = analog_ua + static_ua + clock_ua
print analog_ua
print static_ua
print clock_ua
print current_ua
.endc
.end
