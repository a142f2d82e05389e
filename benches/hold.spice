HAUSH hold error, 0.5 V differential steps into the MDAC load
.include include/references.spice
.include include/phases.spice
.include include/load_phases.spice
.include include/mdac_load.spice
.include include/core_bench.spice
.include include/joined.spice
.include ../spice/haush_sh.spice
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

.control
* Each step is held for 285 ns and then for 95 ns. One transient of twelve
* cycles per hold length gives the held samples after four and after eight
* warm-up cycles, because the input repeats every four cycles. The figure
* stands only if doubling the warm-up moves it by less than 0.05 mV. The long
* holds outlive their run as a list, because let writes into the run's plot.
save outp outn xloadp.near xloadn.near foldp foldn
set long = ( )
foreach stretch 3 1
  let hold_time = 95e-9 * $stretch
  alterparam thold=$&hold_time
  reset
  let cycle = 105e-9 + hold_time
  let tstop = 12 * cycle
  tran 0.5n $&tstop 0 2n
  let vout = v(outp) - v(outn)
  let vload = v(xloadp.near) - v(xloadn.near)

  * held +0.5 and -0.5 V samples at the output and the load, after each warm-up
  let held = vector(8)
  let n = 0
  foreach warm 4 8
    let tplus = ($warm + 2) * cycle - 5.5e-9
    let tminus = tplus + 2 * cycle
    let value = 0
    meas tran value find vout at=$&tplus
    let held[n] = value
    let value = 0
    meas tran value find vout at=$&tminus
    let held[n + 1] = value
    let value = 0
    meas tran value find vload at=$&tplus
    let held[n + 2] = value
    let value = 0
    meas tran value find vload at=$&tminus
    let held[n + 3] = value
    let n = n + 4
  end
  if $stretch = 3
    let n = 0
    while n < 8
      let value = held[n]
      set long = ( $long "$&value" )
      let n = n + 1
    end
  end
end

* lowest folding node over every step of the normal holds
let tfirst = 4 * cycle
let level = 0
meas tran level min v(foldp) from=$&tfirst to=$&tstop
let fold_low_v = level
let level = 0
meas tran level min v(foldn) from=$&tfirst to=$&tstop
if level < fold_low_v
  let fold_low_v = level
end

* figure, worst of output and load, against the holds three times as long
let error = vector(8)
let n = 0
while n < 8
  let index = n + 1
  let error[n] = 1000 * abs(held[n] - $long[$&index])
  let n = n + 1
end
let worst_4 = vecmax(error[0,3])
let worst_8 = vecmax(error[4,7])
let step_plus_mv = 1000 * held[0]
let step_minus_mv = 1000 * held[1]
let warmup_shift_mv = abs(worst_8 - worst_4)
print step_plus_mv step_minus_mv warmup_shift_mv fold_low_v
if warmup_shift_mv < 0.05
  let error_mv = worst_4
  print error_mv
else
  echo "hold: doubling the warm-up moved the figure by 0.05 mV or more, so no hold figure is given"
end
.endc
.end
