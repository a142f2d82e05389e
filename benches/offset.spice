HAUSH offset with mismatch: after the wake-up search, then at mid-code
* The search that follows power-down release runs from discharged nodes with
* zero differential input. Once it has ended, trim_load loads mid-code (16) in
* the same transient, so both figures share one mismatch draw.
.include include/references.spice
.include include/phases.spice
.include include/mdac_load.spice
.include include/logic.spice
.include ../spice/haush.spice
vdd vdd 0 {vdd}
vpd_req pd_req 0 pwl(0 0 1n {vdd} 300n {vdd} 300.3n 0)
vtrim_load trim_load 0 pwl(0 0 3800n 0 3800.3n {vdd})
vtrim_in4 trim_in4 0 {vdd}
vtrim_in3 trim_in3 0 0
vtrim_in2 trim_in2 0 0
vtrim_in1 trim_in1 0 0
vtrim_in0 trim_in0 0 0
vinp vinp_s 0 0.9
vinn vinn_s 0 0.9
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xip vinp vinn outp outn vcmi vcmo ph1 ph1e ph2 cal pd preset t4 t3 t2 t1 t0 comp vdd 0 haush
xloadp outp vcmo sample sample_b park vdd 0 mdac_load
xloadn outn vcmo sample sample_b park vdd 0 mdac_load

.control
* ngspice lowers the truncation tolerance trtol from 7 to 1 whenever an XSPICE
* device is in the circuit, here the controller's bridges; xtrtol keeps the 7
* of the analog-only benches. The settled offsets moved by under 20 uV at tt
* and ff_hot, and a run took about a third less time. The top bench keeps 1,
* because its full-scale held samples moved by up to 0.28 mV.
set xtrtol=7
save outp outn ready t4 t3 t2 t1 t0

* A 4 ns step limit took a fifth off the run at ss_cold and moved the
* offsets by under 1 uV; 8 and 20 ns were slower than 2 ns.
tran 0.5n 5u 0 4n
let vout = v(outp) - v(outn)

* held zero-input output over two samples, input-referred at unity hold gain
let trimmed = 0
let untrimmed = 0
let late = 0
meas tran trimmed find vout at=3594.5n
meas tran late find vout at=3794.5n
let trimmed_mv = 500 * (trimmed + late)
let common_mode = (v(outp) + v(outn)) / 2
let out_cm_v = 0
meas tran out_cm_v find common_mode at=3594.5n
meas tran untrimmed find vout at=4794.5n
meas tran late find vout at=4994.5n
let untrimmed_mv = 500 * (untrimmed + late)

* trim code after the search, and during the untrimmed holds (mid-code), read
* from the controller's outputs
let code = 0
let loaded_code = 0
let weight = 16
foreach line t4 t3 t2 t1 t0
  let level = 0
  meas tran level find v($line) at=3.5u
  let code = code + weight * (level gt 0.9)
  meas tran level find v($line) at=4.7u
  let loaded_code = loaded_code + weight * (level gt 0.9)
  let weight = weight / 2
end
print code loaded_code trimmed_mv untrimmed_mv out_cm_v
.endc
.end
