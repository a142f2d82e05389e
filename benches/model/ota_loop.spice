HAUSH model block: OTA gain, hold-loop bandwidth and noise, sampling and input capacitance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/mdac_load.spice
.include $ROOT/spice/wires/haush_path.spice
.include $ROOT/spice/wires/haush_trim.spice
.include $ROOT/spice/wires/haush_bias.spice
.include $ROOT/spice/wires/haush_preamp.spice
.options sparse

* The OTA runs with its own bias and the trim DAC at mid-code. Its DC is set by a
* differential servo and a common-mode servo through 1 GH, open in band, and the
* common-mode servo stands in for the switched-capacitor CMFB, which has no DC
* path. Each side carries two sampling capacitors from its output (through
* vfeed, in series) to its inputs, with the path's top-plate parasitic beside
* them, and the first MDAC's load while it samples. With feedback open and
* injection closed the deck reads the open-loop gain; with feedback closed it
* reads the hold loop.
.param target=0 incm=0.76 feedback_r=1e15 inject_r=1 c_p=0 code=16
.param load_tie=1
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vcmo vcmo 0 0.85
xbias low nbias pbias vcasn vcasp ntrim npre cmref vdd 0 haush_bias
xwbias low nbias pbias vcasn vcasp ntrim npre cmref vdd 0 haush_bias_wires
xota inp inp inn inn outp outn foldp foldn cmc nbias pbias vcasn vcasp vdd 0 haush_ota
vt4 t4 0 {vdd * (floor(code / 16) > 0)}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
xtrim t4 t3 t2 t1 t0 foldp foldn ntrim low vdd 0 haush_trim
xwtrim t4 t3 t2 t1 t0 foldp foldn ntrim low vdd 0 haush_trim_wires
xloadp outp vcmo high low low vdd 0 mdac_load
xloadn outn vcmo high low low vdd 0 mdac_load

* servos
bdrive drive 0 v={10 * (v(outp) - v(outn) - target)}
bdrive_p inp_dc 0 v={incm + v(drive) / 2}
bdrive_n inn_dc 0 v={incm - v(drive) / 2}
lservo_p inp_dc inp 1e9
lservo_n inn_dc inn 1e9
bcm cm_dc 0 v={0.6 + 20 * ((v(outp) + v(outn)) / 2 - v(vcmo))}
lcm cm_dc cmc 1e9

* open-loop injection, sensed for the input capacitance
vac ac 0 dc 0 ac 0.5
einject_n acn 0 ac 0 -1
cinject_p ac inject_p 1
rinject_p inject_p sense_p {inject_r} noisy=0
vsense_p sense_p inp 0
cinject_n acn inject_n 1
rinject_n inject_n inn {inject_r} noisy=0

* hold feedback, two sisters a side, and the top-plate parasitic
vfeed_p outp feed_p dc 0 ac 0.5
vfeed_n outn feed_n dc 0 ac -0.5
rfeed_p feed_p bottom_p {feedback_r} noisy=0
rfeed_n feed_n bottom_n {feedback_r} noisy=0
xcpa inp bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcpb inp bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcna inn bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcnb inn bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cparasitic_p inp 0 {c_p}
cparasitic_n inn 0 {c_p}

* one sister path frozen in hold, for the sampling capacitor and its top plate;
* only the gate is driven at AC
vpath_gate path_gate 0 dc 0.76 ac 1
vpath_bottom path_bottom 0 0.85
vpath_out path_out 0 0.85
vpath_in path_in 0 0.9
vpath_cmi path_cmi 0 0.8
xpath path_in path_out path_gate path_bottom path_cmi low high low high high low vdd 0 haush_path
xwpath path_in path_out path_gate path_cmi 0 haush_path_wires

* calibration comparator's preamp, on the output common mode
vpre_p pre_inp 0 dc 0.85 ac 0.5
vpre_n pre_inn 0 dc 0.85 ac -0.5
xpre pre_inp pre_inn pre_outp pre_outn high npre vdd 0 haush_preamp
xwpre pre_inp pre_inn pre_outp pre_outn 0 haush_preamp_wires

.control
set num_threads=1
set numdgt=12
set sparse
let omega_low = 2 * pi * 1e6
let omega_high = 2 * pi * 100e6

* open-loop gain at the swing ends and mid-scale
foreach out -1 0 1
  alterparam target=$out
  reset
  op
  ac lin 1 1k 1k
  let gain = -real((v(outp) - v(outn)) / (v(inp) - v(inn)))
  if $out = -1
    let gain_low = gain
    print gain_low
  end
  if $out = 0
    let gain_mid = gain
    print gain_mid
  end
  if $out = 1
    let gain_high = gain
    print gain_high
  end
end

* trim levels at the ends and the middle, as the servo's input
foreach code 0 16 31
  alterparam code=$code
  reset
  op
  let trim_drive_$code = v(inp) - v(inn)
  print trim_drive_$code
end
alterparam code=16

* preamp gain, offset and noise
reset
op
let preamp_offset = v(pre_outp) - v(pre_outn)
print preamp_offset
ac lin 1 1k 1k
let preamp_gain = abs(v(pre_outp) - v(pre_outn))
print preamp_gain
noise v(pre_outp,pre_outn) vpre_p dec 20 1k 10G
let preamp_noise = onoise_total
print preamp_noise

* capacitances at mid-scale: the path at 1 MHz, the OTA input at 100 MHz, where
* the folding nodes barely move
alterparam target=0
reset
op
ac lin 1 1meg 1meg
let c_sister = abs(imag(i(vpath_bottom))) / omega_low
let c_top = abs(imag(i(vpath_gate))) / omega_low - c_sister
print c_sister c_top
set c_p_value = "$&c_top"
ac dec 1 1meg 100meg
let c_input = abs(imag(i(vsense_p) / v(inp))) / (2 * pi * frequency)
let c_input = real(c_input[2])
print c_input

* hold loop: bandwidth and output noise, with the measured top plate
let c_p = 2 * $c_p_value
alterparam c_p=$&c_p
alterparam feedback_r=1
alterparam inject_r=1e15
reset
op
ac dec 40 100k 10G
let response = abs(v(outp) - v(outn))
let corner_level = response[0] / sqrt(2)
let loop_3db = 0
meas ac loop_3db when response=$&corner_level fall=1
print loop_3db
noise v(outp,outn) vfeed_p dec 20 1k 20G
let ota_noise = onoise_total
print ota_noise

* output density at 1 MHz, for the calibration's decisions
noise v(outp,outn) vfeed_p lin 1 1meg 1meg
let ota_noise_density = onoise_spectrum
print ota_noise_density
.endc
.end
