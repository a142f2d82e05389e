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
* MDAC's load. Each side's two sampling capacitors go from their top-plate
* switches and OTA inputs to one bottom plate, which a switch joins to the input
* level in ph1 and another to the output in ph2, as the input and flip switches
* do; the flip also shares the bottom plate's charge with the output at once.
* The differential steps are 0.25, 0.5 and 1 V each way after two warm-up
* cycles, with the CMFB preset through both. Each hold lasts twice the normal
* one, so that every step shows its settled value, and the first 95 ns are
* those of a normal hold.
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

* differential step of each cycle, and the bottom-plate switches at the side's
* resistance of two sister switches in parallel
vlevel level 0 pwl(0 0 {2*tcyc} 0 {2*tcyc+1n} 0.25 {3*tcyc} 0.25 {3*tcyc+1n} -0.25 {4*tcyc} -0.25
+ {4*tcyc+1n} 0.5 {5*tcyc} 0.5 {5*tcyc+1n} -0.5 {6*tcyc} -0.5 {6*tcyc+1n} 1 {7*tcyc} 1 {7*tcyc+1n} -1)
binput_p input_p 0 v={0.9 + v(level) / 2}
binput_n input_n 0 v={0.9 - v(level) / 2}
.model bottom_switch sw vt={vdd / 2} vh=0 ron=50 roff=1e12
strack_p input_p bottom_p ph1 0 bottom_switch
strack_n input_n bottom_n ph1 0 bottom_switch
sflip_p outp bottom_p ph2 0 bottom_switch
sflip_n outn bottom_n ph2 0 bottom_switch

* sister capacitors, top-plate switches and path wires
xcpa inpa bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcpb inpb bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcna inna bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcnb innb bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xtpa vcmi p1e inpa 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtpb vcmi p1e inpb 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtna vcmi p1e inna 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtnb vcmi p1e innb 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwpa bottom_p outp inpa vcmi 0 haush_path_wires
xwpb bottom_p outp inpb vcmi 0 haush_path_wires
xwna bottom_n outn inna vcmi 0 haush_path_wires
xwnb bottom_n outn innb vcmi 0 haush_path_wires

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
