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
* Each step is held for 95 ns and again for 285 ns, after 4 and after 8 warm-up
* cycles. The figure stands only if doubling the warm-up moves it by less than 0.05 mV.
* Values that outlive a run are kept with set, because let writes into the run's plot.
save outp outn xloadp.near xloadn.near xsh.foldp xsh.foldn
set fold_low = "10"
foreach warm 4 8
  foreach stretch 1 3
    let hold_time = 95e-9 * $stretch
    alterparam thold=$&hold_time
    reset
    let cycle = 105e-9 + hold_time
    let tstop = ($warm + 4) * cycle
    tran 0.5n $&tstop 0 2n
    let vout = v(outp) - v(outn)
    let vload = v(xloadp.near) - v(xloadn.near)
    let tplus = ($warm + 2) * cycle - 5.5e-9
    let tminus = tplus + 2 * cycle
    let out_plus = 0
    let out_minus = 0
    let load_plus = 0
    let load_minus = 0
    meas tran out_plus find vout at=$&tplus
    meas tran out_minus find vout at=$&tminus
    meas tran load_plus find vload at=$&tplus
    meas tran load_minus find vload at=$&tminus
    if $stretch = 1
      let fold_low = $fold_low
      let level = 0
      let tfirst = $warm * cycle
      meas tran level min v(xsh.foldp) from=$&tfirst to=$&tstop
      if level < fold_low
        let fold_low = level
      end
      meas tran level min v(xsh.foldn) from=$&tfirst to=$&tstop
      if level < fold_low
        let fold_low = level
      end
      set fold_low = "$&fold_low"
      set out_plus = "$&out_plus"
      set out_minus = "$&out_minus"
      set load_plus = "$&load_plus"
      set load_minus = "$&load_minus"
    else
      let worst = 1000 * abs(out_plus - $out_plus)
      let error = 1000 * abs(out_minus - $out_minus)
      if error > worst
        let worst = error
      end
      let error = 1000 * abs(load_plus - $load_plus)
      if error > worst
        let worst = error
      end
      let error = 1000 * abs(load_minus - $load_minus)
      if error > worst
        let worst = error
      end
      set worst_$warm = "$&worst"
      if $warm = 4
        set step_plus = "$&out_plus"
        set step_minus = "$&out_minus"
      end
    end
  end
end

* figure, worst of output and load
let step_plus_mv = 1000 * $step_plus
let step_minus_mv = 1000 * $step_minus
let warmup_shift_mv = abs($worst_8 - $worst_4)
let fold_low_v = $fold_low
print step_plus_mv step_minus_mv warmup_shift_mv fold_low_v
if warmup_shift_mv < 0.05
  let error_mv = $worst_4
  print error_mv
else
  echo "hold: doubling the warm-up moved the figure by 0.05 mV or more, so no hold figure is given"
end
.endc
.end
