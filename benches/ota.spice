HAUSH OTA open-loop DC gain over the output swing
* The OTA runs with its own bias and the trim DAC at mid-code. A servo sets the
* differential output at DC through 1 GH, and an ideal common-mode servo stands
* in for the switched-capacitor CMFB, which has no DC path. The gain is read at
* 1 kHz with both servos open. Its sign is kept, so folding nodes that latch
* through the cross-coupled pair read as a negative gain.
.include ../spice/wires/haush_trim.spice
.include ../spice/wires/haush_bias.spice
.param target=0 incm=0.76
vdd vdd 0 {vdd}
vcmo vcmo 0 0.85
vac ac 0 dc 0 ac 0.5

xbias 0 nbias pbias vcasn vcasp ntrim npre cmref vdd 0 haush_bias
xwbias 0 nbias pbias vcasn vcasp ntrim npre cmref vdd 0 haush_bias_wires
xota inp inp inn inn outp outn foldp foldn cmc nbias pbias vcasn vcasp vdd 0 haush_ota
xtrim vdd 0 0 0 0 foldp foldn ntrim 0 vdd 0 haush_trim
xwtrim vdd 0 0 0 0 foldp foldn ntrim 0 vdd 0 haush_trim_wires
cloadp outp 0 2p
cloadn outn 0 2p

* differential servo
bdrive drive 0 v={10 * (v(outp) - v(outn) - target)}
bdrive_p inp_dc 0 v={incm + v(drive) / 2}
bdrive_n inn_dc 0 v={incm - v(drive) / 2}
lservo_p inp_dc inp 1e9
lservo_n inn_dc inn 1e9
cinject_p inp ac 1
einject_n acn 0 ac 0 -1
cinject_n inn acn 1

* common-mode servo
bcm cm_dc 0 v={0.6 + 20 * ((v(outp) + v(outn)) / 2 - v(vcmo))}
lcm cm_dc cmc 1e9

.control
* Values that outlive a run are kept with set, because let writes into the run's plot.
set num_threads=1
set worst_end = "1e9"
set fold_low = "10"
foreach out -1 0 1
  alterparam target=$out
  reset
  op
  let low = $fold_low
  if v(foldp) < low
    let low = v(foldp)
  end
  if v(foldn) < low
    let low = v(foldn)
  end
  set fold_low = "$&low"
  print v(outp) v(outn) v(foldp) v(foldn) v(cmc)
  ac lin 1 1k 1k
  let gain = -real((v(outp) - v(outn)) / (v(inp) - v(inn)))
  print gain
  if $out = 0
    set gain_mid = "$&gain"
  else
    let worst = $worst_end
    if gain < worst
      let worst = gain
    end
    set worst_end = "$&worst"
  end
end
let gain_mid_vv = $gain_mid
let gain_end_vv = $worst_end
let fold_low_v = $fold_low
print gain_mid_vv gain_end_vv fold_low_v
if gain_end_vv > 0
  let gain_end_db = 20 * log10(gain_end_vv)
  let gain_mid_db = 20 * log10(gain_mid_vv)
  print gain_end_db gain_mid_db
end
.endc
.end
