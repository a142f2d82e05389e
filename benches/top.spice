HAUSH whole circuit from power-down release: wake-up and full-scale staircase
* Supply and references ramp up from 0 V, so every capacitor starts discharged.
* pd_req is released at 300 ns with the input at +0.3 V differential. From
* sample 25 a zero sample is followed by a staircase from -1 V to +1 V.
.include include/phases.spice
.include include/mdac_load.spice
.include include/logic.spice
.include ../spice/haush.spice
vdd vdd 0 pwl(0 0 100n {vdd})
vcmi_source vcmi_s 0 pwl(0 0 100n 0.8)
rcmi vcmi_s vcmi 200
xccmi vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mult=10 m=10
vcmo_source vcmo_s 0 pwl(0 0 100n 0.85)
rcmo vcmo_s vcmo 200
xccmo vcmo 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mult=10 m=10
vpd_req pd_req 0 pwl(0 0 100n {vdd} 300n {vdd} 300.3n 0)
vtrim_load trim_load 0 0
vtrim_in4 trim_in4 0 {vdd}
vtrim_in3 trim_in3 0 0
vtrim_in2 trim_in2 0 0
vtrim_in1 trim_in1 0 0
vtrim_in0 trim_in0 0 0

* inputs, each level changed in the middle of the hold before its sample
vinp inp_s 0 pwl(0 0 100n 1.05 4947.5n 1.05 4948.5n 0.9 5147.5n 0.9 5148.5n 0.4
+ 5347.5n 0.4 5348.5n 0.525 5547.5n 0.525 5548.5n 0.65 5747.5n 0.65 5748.5n 0.775
+ 5947.5n 0.775 5948.5n 0.9 6147.5n 0.9 6148.5n 1.025 6347.5n 1.025 6348.5n 1.15
+ 6547.5n 1.15 6548.5n 1.275 6747.5n 1.275 6748.5n 1.4)
vinn inn_s 0 pwl(0 0 100n 0.75 4947.5n 0.75 4948.5n 0.9 5147.5n 0.9 5148.5n 1.4
+ 5347.5n 1.4 5348.5n 1.275 5547.5n 1.275 5548.5n 1.15 5747.5n 1.15 5748.5n 1.025
+ 5947.5n 1.025 5948.5n 0.9 6147.5n 0.9 6148.5n 0.775 6347.5n 0.775 6348.5n 0.65
+ 6547.5n 0.65 6548.5n 0.525 6747.5n 0.525 6748.5n 0.4)
rinp inp_s vinp 50
rinn inn_s vinn 50

xip vinp vinn outp outn vcmi vcmo ph1 ph1e ph2 cal pd preset t4 t3 t2 t1 t0 comp vdd 0 haush
xloadp outp vcmo sample sample_b park vdd 0 mdac_load
xloadn outn vcmo sample sample_b park vdd 0 mdac_load
.csparam supply={vdd}

.control
save outp outn cal ready pd t4 t3 t2 t1 t0 vinp vinn vcmi xip.p1e xip.xsh.gpa xip.xsh.bpa xip.xsh.xcore.xpa.input_gate xip.xsh.xcore.xpa.flip_gate
tran 0.5n 7u 0 2n
let vout = v(outp) - v(outn)

* held values at the end of each hold, sample n ending at n * 200 ns + 195 ns
let held = vector(35)
let value = 0
let n = 1
while n < 35
  let tend = n * 200e-9 + 194.5e-9
  meas tran value find vout at=$&tend
  let held[n] = value
  let n = n + 1
end

* wake-up: first held sample from which every later one lies within 1 mV of the
* settled value (samples 22 to 24 at +0.3 V)
let settled = (held[22] + held[23] + held[24]) / 3
let first = 24
let n = 24
while n > 0
  if abs(held[n] - settled) < 1e-3
    let first = n
  else
    let n = 0
  end
  let n = n - 1
end
let wakeup_us = 1e6 * (first * 200e-9 + 195e-9 - 300e-9)

* staircase: error against the input after the zero-sample offset is removed
let offset = held[25]
let worst = 0
let n = 26
while n < 35
  let expected = -1.0 + 0.25 * (n - 26)
  let error = abs(held[n] - offset - expected)
  if error > worst
    let worst = error
  end
  let n = n + 1
end
* worst terminal voltages of one path's switches over the whole run
let stress = vector(9)
let stress[0] = vecmax(abs(v(xip.xsh.xcore.xpa.input_gate) - v(xip.xsh.bpa)))
let stress[1] = vecmax(abs(v(xip.xsh.xcore.xpa.input_gate) - v(vinp)))
let stress[2] = vecmax(abs(v(vinp) - v(xip.xsh.bpa)))
let stress[3] = vecmax(abs(v(xip.xsh.xcore.xpa.flip_gate) - v(xip.xsh.bpa)))
let stress[4] = vecmax(abs(v(xip.xsh.xcore.xpa.flip_gate) - v(outp)))
let stress[5] = vecmax(abs(v(outp) - v(xip.xsh.bpa)))
let stress[6] = vecmax(abs(v(xip.p1e) - v(xip.xsh.gpa)))
let stress[7] = vecmax(abs(v(xip.p1e) - v(vcmi)))
let stress[8] = vecmax(abs(v(vcmi) - v(xip.xsh.gpa)))
let switch_max_v = vecmax(stress)
let switch_headroom_mv = 1000 * (supply - switch_max_v)
print stress

let offset_mv = 1000 * offset
let error_mv = 1000 * worst
print offset_mv wakeup_us error_mv switch_max_v switch_headroom_mv

* traces for the datasheet, every 5 ns
let vin = v(vinp) - v(vinn)
set traces = $curplot
setplot new
let time = vector(1401) * 5e-9
setscale time
let vout = interpolate({$traces}.vout)
let vin = interpolate({$traces}.vin)
let cal = interpolate({$traces}.v(cal))
let ready = interpolate({$traces}.v(ready))
let pd = interpolate({$traces}.v(pd))
let t4 = interpolate({$traces}.v(t4))
let t3 = interpolate({$traces}.v(t3))
let t2 = interpolate({$traces}.v(t2))
let t1 = interpolate({$traces}.v(t1))
let t0 = interpolate({$traces}.v(t0))
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vout vin cal ready pd t4 t3 t2 t1 t0
.endc
.end
