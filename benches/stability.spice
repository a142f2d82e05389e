HAUSH loop stability in hold, differential and common mode
* Each loop is broken by 1 GH with 1 F injection: the differential loop between
* the top plates and the OTA inputs, the common-mode loop between the CMFB and
* the OTA. The floating nets are closed at DC without noise around transient
* values, as in the noise bench. Hold is measured with the MDAC load sampling
* and parked, and the common-mode loop also in the frozen track state with the
* outputs shorted.
* Breaking at the gates leaves the OTA input capacitance on the injection side.
.include include/references.spice
.include include/phases.spice
.include include/load_phases.spice
.include include/mdac_load.spice
.include include/core_bench.spice
.include include/ties.spice
.include ../spice/haush_sh.spice
.include include/leaves.spice

* loop breaks, shorts while the transient runs
.param break_l=1e-12 inject_c=1e-18 dm_ac=0 cm_ac=0
lbreak_pa gpa ipa {break_l}
lbreak_pb gpb ipb {break_l}
lbreak_na gna ina {break_l}
lbreak_nb gnb inb {break_l}
lbreak_cmc cmc cmc_ota {break_l}
cinject_pa ipa inject_p {inject_c}
cinject_pb ipb inject_p {inject_c}
cinject_na ina inject_n {inject_c}
cinject_nb inb inject_n {inject_c}
cinject_cmc cmc_ota inject_cm {inject_c}
vinject_p inject_p 0 dc 0 ac {dm_ac}
vinject_n inject_n 0 dc 0 ac {dm_ac} 180
vinject_cm inject_cm 0 dc 0 ac {cm_ac}

.control
* end-of-hold and end-of-track values of zero-input samples
save outp outn gpa gpb gna gnb cmc xsh.xpa.flip_gate
tran 0.5n 1.5u 0 2n
let tend = 6 * 200e-9 + 194.5e-9
let value = 0
meas tran value find v(outp) at=$&tend
set hold_outp = "$&value"
let value = 0
meas tran value find v(outn) at=$&tend
set hold_outn = "$&value"
let value = 0
meas tran value find v(gpa) at=$&tend
set hold_gpa = "$&value"
let value = 0
meas tran value find v(gpb) at=$&tend
set hold_gpb = "$&value"
let value = 0
meas tran value find v(gna) at=$&tend
set hold_gna = "$&value"
let value = 0
meas tran value find v(gnb) at=$&tend
set hold_gnb = "$&value"
let value = 0
meas tran value find v(cmc) at=$&tend
set hold_cmc = "$&value"
let overdrive = v(xsh.xpa.flip_gate) - v(outp)
let value = 0
meas tran value find overdrive at=$&tend
set hold_flip = "$&value"
let tend = 7 * 200e-9 + 90e-9
let value = 0
meas tran value find v(outp) at=$&tend
set track_outp = "$&value"
let value = 0
meas tran value find v(outn) at=$&tend
set track_outn = "$&value"
let value = 0
meas tran value find v(gpa) at=$&tend
set track_gpa = "$&value"
let value = 0
meas tran value find v(gpb) at=$&tend
set track_gpb = "$&value"
let value = 0
meas tran value find v(gna) at=$&tend
set track_gna = "$&value"
let value = 0
meas tran value find v(gnb) at=$&tend
set track_gnb = "$&value"
let value = 0
meas tran value find v(cmc) at=$&tend
set track_cmc = "$&value"

set dm_worst = "1000"
set cm_worst = "1000"
alterparam break_l=1e9
alterparam preset_level=0
alterparam tie_r=1
alterparam load_tie=1
alterparam inject_c=1
* runs: 1 and 2 hold with the MDAC sampling, 3 and 4 hold with the MDAC parked
* (the load during calibration), each differential then common mode; 5 track
* with the outputs shorted, common mode. In track the shorts usually keep the
* common-mode gain below unity at every frequency, which leaves no crossing to
* judge; any other loop that never crosses unity gives no figure.
set dm_found = "1"
set cm_found = "1"
foreach run 1 2 3 4 5
  alterparam frozen=1
  alterparam sample_off=0
  alterparam tie_outp=$hold_outp
  alterparam tie_outn=$hold_outn
  alterparam tie_pa=$hold_gpa
  alterparam tie_pb=$hold_gpb
  alterparam tie_na=$hold_gna
  alterparam tie_nb=$hold_gnb
  alterparam tie_cmc=$hold_cmc
  alterparam tie_flip=$hold_flip
  alterparam tie_flip_r=1
  alterparam dm_ac=0.5
  alterparam cm_ac=0
  if $run > 2
    alterparam sample_off=1
  end
  if $run = 5
    alterparam frozen=2
    alterparam tie_outp=$track_outp
    alterparam tie_outn=$track_outn
    alterparam tie_pa=$track_gpa
    alterparam tie_pb=$track_gpb
    alterparam tie_na=$track_gna
    alterparam tie_nb=$track_gnb
    alterparam tie_cmc=$track_cmc
    alterparam tie_flip_r=1e15
  end
  if $run % 2 = 0
    alterparam dm_ac=0
    alterparam cm_ac=1
  end
  if $run = 5
    alterparam dm_ac=0
    alterparam cm_ac=1
  end
  reset
  ac dec 20 1k 10G
  if $run % 2 = 1
    let gain = -(v(gpa) - v(gna)) / (v(ipa) - v(ina))
  else
    let gain = -v(cmc) / v(cmc_ota)
  end
  if $run = 5
    let gain = -v(cmc) / v(cmc_ota)
  end
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let crossing = 0
  let phase_at = 0
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_at find phase at=$&crossing
  let margin = 180 + phase_at - 360 * floor(phase[0] / 360 + 0.5)
  let peak_db = vecmax(gain_db)
  print peak_db margin
  if $run = 5
    if crossing = 0
      if peak_db < 0
        echo "stability: track common-mode gain stays below unity"
      else
        set cm_found = "0"
      end
    else
      if margin < $cm_worst
        set cm_worst = "$&margin"
      end
    end
  else
    if $run % 2 = 0
      if crossing = 0
        set cm_found = "0"
      end
      if margin < $cm_worst
        set cm_worst = "$&margin"
      end
    else
      if crossing = 0
        set dm_found = "0"
      end
      if margin < $dm_worst
        set dm_worst = "$&margin"
      end
    end
  end
end
if $dm_found = 1
  let dm_phase_margin_deg = $dm_worst
  print dm_phase_margin_deg
else
  echo "stability: a differential loop never crossed unity gain"
end
if $cm_found = 1
  let cm_phase_margin_deg = $cm_worst
  print cm_phase_margin_deg
else
  echo "stability: a common-mode loop never crossed unity gain"
end
.endc
.end
