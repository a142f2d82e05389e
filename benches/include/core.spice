* Core under test: haush_sh_core with its bias and drivers, fixed trim code, both MDAC loads
* The deck joins the top plates to the OTA inputs and cmc to cmc_ota (joined.spice),
* or breaks the loops there.
vdd vdd 0 {vdd}
vlow low 0 0
vtrim4 t4 0 {vdd}

* preset while the bias starts, as the controller does at wake-up; the
* small-signal benches set preset_level to 0 for their frozen operating point
.param preset_level={vdd} preset_end=400n
vpreset preset 0 pwl(0 {preset_level} {preset_end} {preset_level} {preset_end+0.3n} 0)
xbias low nbias pbias vcasn vcasp ntrim npre cmref vdd 0 haush_bias
xdrv ph1 ph1e ph2 low low preset p1 p1_b p1e p1e_b p2 p2_b q2 q2_b pre pre_b en strobe vdd 0 haush_drv
xsh vinp vinn outp outn vcmi vcmo p1 p1_b p1e p1e_b p2 p2_b q2 q2_b pre pre_b
+ t4 low low low low nbias pbias vcasn vcasp ntrim cmref low vdd 0
+ gpa gpb gna gnb ipa ipb ina inb cmc cmc_ota bpa foldp foldn haush_sh_core
xloadp outp vcmo sample sample_b park vdd 0 mdac_load
xloadn outn vcmo sample sample_b park vdd 0 mdac_load
