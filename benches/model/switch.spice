HAUSH model block: input switch resistance of one sister path
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/references.spice
.include $ROOT/benches/include/phases.spice
.include $ROOT/spice/wires/haush_path.spice
.include $ROOT/spice/wires/haush_drv.spice
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

* One sister in track and hold with its drivers. The input and output are stiff,
* so the drop across the input switch is its own. A 20 uA test current drawn from
* the bottom plate in the second track sets the resistance.
.param level=0.9 itest=20u
vdd vdd 0 {vdd}
vlow low 0 0
vlevel vin 0 {level}
vout vout 0 0.85
itest bottom 0 pulse(0 {itest} {tcyc+tgap+10n} 1n 1n {ttrack} {2*tcyc})
xdrv ph1 ph1e ph2 low low low p1 p1_b p1e p1e_b p2 p2_b q2 q2_b pre pre_b en strobe vdd 0 haush_drv
xwdrv p1 p1_b p1e p1e_b p2 p2_b q2 q2_b pre pre_b en strobe 0 haush_drv_wires
xpath vin vout gate bottom vcmi p1 p1_b p1e p1e_b p2 p2_b vdd 0 haush_path
xwpath vin vout gate vcmi 0 haush_path_wires

.control
set num_threads=1
set numdgt=12
save vin bottom
let tend = 2 * 200e-9
let tfirst = 100e-9 - 5e-9
let tsecond = tfirst + 200e-9
foreach level 0.4 0.9 1.4
  alterparam level=$level
  reset
  tran 0.2n $&tend 0 0.5n
  let drop = v(vin) - v(bottom)
  let before = 0
  let after = 0
  meas tran before find drop at=$&tfirst
  meas tran after find drop at=$&tsecond
  let r_on = (after - before) / 20e-6
  print r_on
end
.endc
.end
