HAUSH model block: OTA slewing and recovery in closed loop with the hold load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/references.spice
.include $ROOT/benches/include/phases.spice
.include $ROOT/benches/include/load_phases.spice
.include $ROOT/benches/include/mdac_load.spice
.include $ROOT/spice/wires/haush_path.spice
.include $ROOT/spice/wires/haush_trim.spice
.include $ROOT/spice/wires/haush_drv.spice
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

* The OTA, its CMFB, bias and trim DAC run with their own drivers and the first
* MDAC's load, and the four sister paths with their bootstrapped input and flip
* switches, so that the kick of the input switches at the fall of ph1 and the
* folding nodes' recovery show in the steps. The differential steps are 0.25, 0.5
* and 1 V each way after two warm-up cycles, with the CMFB preset through both.
* Each hold lasts twice the normal one, so that every step shows its settled
* value, and the first 95 ns are those of a normal hold.
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vpreset preset 0 pwl(0 {vdd} {2*tcyc} {vdd} {2*tcyc+0.3n} 0)
xbias low nbias pbias vcasn vcasp ntrim npre cmref vdd 0 haush_bias
xdrv ph1 ph1e ph2 low low preset p1 p1_b p1e p1e_b p2 p2_b q2 q2_b pre pre_b en strobe vdd 0 haush_drv
xwdrv p1 p1_b p1e p1e_b p2 p2_b q2 q2_b pre pre_b en strobe 0 haush_drv_wires
xota inpa inpb inna innb outp outn foldp foldn cmc nbias pbias vcasn vcasp vdd 0 haush_ota
xcmfb outp outn vcmo cmc cmref p1 p1_b q2 q2_b pre pre_b vdd 0 haush_cmfb
xtrim high low low low low foldp foldn ntrim low vdd 0 haush_trim
xwtrim high low low low low foldp foldn ntrim low vdd 0 haush_trim_wires
xloadp outp vcmo sample sample_b park vdd 0 mdac_load
xloadn outn vcmo sample sample_b park vdd 0 mdac_load

* differential step of each cycle through the bench's 50 ohm per side
vlevel level 0 pwl(0 0 {2*tcyc} 0 {2*tcyc+1n} 0.25 {3*tcyc} 0.25 {3*tcyc+1n} -0.25 {4*tcyc} -0.25
+ {4*tcyc+1n} 0.5 {5*tcyc} 0.5 {5*tcyc+1n} -0.5 {6*tcyc} -0.5 {6*tcyc+1n} 1 {7*tcyc} 1 {7*tcyc+1n} -1)
binput_p input_p 0 v={0.9 + v(level) / 2}
binput_n input_n 0 v={0.9 - v(level) / 2}
rinput_p input_p vinp 50
rinput_n input_n vinn 50

* sister paths and their wires
xpa vinp outp inpa bpa vcmi p1 p1_b p1e p1e_b p2 p2_b vdd 0 haush_path
xpb vinp outp inpb bpb vcmi p1 p1_b p1e p1e_b p2 p2_b vdd 0 haush_path
xna vinn outn inna bna vcmi p1 p1_b p1e p1e_b p2 p2_b vdd 0 haush_path
xnb vinn outn innb bnb vcmi p1 p1_b p1e p1e_b p2 p2_b vdd 0 haush_path
xwpa vinp outp inpa vcmi 0 haush_path_wires
xwpb vinp outp inpb vcmi 0 haush_path_wires
xwna vinn outn inna vcmi 0 haush_path_wires
xwnb vinn outn innb vcmi 0 haush_path_wires

.control
set num_threads=1
save outp outn foldp foldn
set numdgt=12
alterparam thold=190e-9
reset
let tstop = 8 * 295e-9
let start = 2 * 295e-9
tran 0.1n $&tstop 0 0.5n
let fold_low_v = 10
meas tran fold_low_v min v(foldp) from=$&start to=$&tstop
let low = 0
meas tran low min v(foldn) from=$&start to=$&tstop
if low < fold_low_v
  let fold_low_v = low
end
print fold_low_v
let vout = v(outp) - v(outn)
linearize vout
wrdata ota_step.dat vout
.endc
.end
