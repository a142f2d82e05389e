HAUSH input-referred noise in hold, from .noise plus sampled kT/C
* ngspice has no periodic noise analysis, so this is an estimate. The hold state
* is frozen, its floating nets are closed at DC without noise around their
* end-of-hold values from a transient, and the operating point must match that
* transient within 5 mV.
.include include/references.spice
.include include/phases.spice
.include include/load_phases.spice
.include include/mdac_load.spice
.include include/core_bench.spice
.include include/joined.spice
.include include/ties.spice
.include ../spice/haush_sh.spice
.options sparse

* .noise needs an input source; only the output noise is used
vnoise_reference noise_reference 0 dc 0 ac 1
rnoise_reference noise_reference 0 1k noisy=0

.control
* end-of-hold values of a zero-input sample
save outp outn gpa gpb gna gnb cmc xsh.xpa.flip_gate
tran 0.5n 1.6u 0 2n
let tend = 6 * 200e-9 + 194.5e-9
let value = 0
meas tran value find v(outp) at=$&tend
set held_outp = "$&value"
let value = 0
meas tran value find v(outn) at=$&tend
set held_outn = "$&value"
let value = 0
meas tran value find v(gpa) at=$&tend
set held_gpa = "$&value"
let value = 0
meas tran value find v(gpb) at=$&tend
set held_gpb = "$&value"
let value = 0
meas tran value find v(gna) at=$&tend
set held_gna = "$&value"
let value = 0
meas tran value find v(gnb) at=$&tend
set held_gnb = "$&value"
let value = 0
meas tran value find v(cmc) at=$&tend
set held_cmc = "$&value"
let overdrive = v(xsh.xpa.flip_gate) - v(outp)
let value = 0
meas tran value find overdrive at=$&tend
set held_flip = "$&value"

* frozen hold state tied to those values
alterparam frozen=1
alterparam preset_level=0
alterparam tie_r=1
alterparam load_tie=1
alterparam tie_outp=$held_outp
alterparam tie_outn=$held_outn
alterparam tie_pa=$held_gpa
alterparam tie_pb=$held_gpb
alterparam tie_na=$held_gna
alterparam tie_nb=$held_gnb
alterparam tie_cmc=$held_cmc
alterparam tie_flip=$held_flip
alterparam tie_flip_r=1
reset
op
let mismatch = 0
let step = abs(v(outp) - $held_outp)
if step > mismatch
  let mismatch = step
end
let step = abs(v(outn) - $held_outn)
if step > mismatch
  let mismatch = step
end
let step = abs(v(gpa) - $held_gpa)
if step > mismatch
  let mismatch = step
end
let step = abs(v(gpb) - $held_gpb)
if step > mismatch
  let mismatch = step
end
let step = abs(v(gna) - $held_gna)
if step > mismatch
  let mismatch = step
end
let step = abs(v(gnb) - $held_gnb)
if step > mismatch
  let mismatch = step
end
let step = abs(v(cmc) - $held_cmc)
if step > mismatch
  let mismatch = step
end
let op_mismatch_mv = 1000 * mismatch
print op_mismatch_mv
set op_mismatch = "$&op_mismatch_mv"

* the row runs at 85 C; 2kT/C for 1 pF sampled on each side
noise v(outp,outn) vnoise_reference dec 20 1k 20G
setplot noise2
let ktc = 2 * 1.380649e-23 * (85 + 273.15) / 1e-12
let ota_uv = 1e6 * onoise_total
let input_uv = 1e6 * sqrt(onoise_total^2 + ktc)
print ota_uv
if $op_mismatch < 5
  print input_uv
else
  echo "noise: the operating point is more than 5 mV from the transient, so no noise figure is given"
end
.endc
.end
