* HAUSH sample-and-hold core: four sister paths, OTA, CMFB and trim DAC

.subckt haush_sh vinp vinn outp outn vcmi vcmo p1 p1_b p1e p1e_b p2 p2_b q2 q2_b pre pre_b
+ t4 t3 t2 t1 t0 nbias pbias vcasn vcasp ntrim cmref pd vdd vss
xcore vinp vinn outp outn vcmi vcmo p1 p1_b p1e p1e_b p2 p2_b q2 q2_b pre pre_b
+ t4 t3 t2 t1 t0 nbias pbias vcasn vcasp ntrim cmref pd vdd vss
+ gpa gpb gna gnb gpa gpb gna gnb cmc cmc bpa foldp foldn haush_sh_core
.ends haush_sh

* The core keeps the top plates (gpa..gnb) apart from the OTA inputs (ipa..inb),
* and the CMFB output (cmc_sense) apart from the OTA's control input (cmc_ota).
* haush_sh joins them; benches use the core alone to break the loops there, to tie
* floating nets for an operating point, or to strike a top or bottom plate (bpa)
* or a folding node.
.subckt haush_sh_core vinp vinn outp outn vcmi vcmo p1 p1_b p1e p1e_b p2 p2_b q2 q2_b pre pre_b
+ t4 t3 t2 t1 t0 nbias pbias vcasn vcasp ntrim cmref pd vdd vss
+ gpa gpb gna gnb ipa ipb ina inb cmc_sense cmc_ota bpa foldp foldn

* sister paths, A and B on each input
xpa vinp outp gpa bpa vcmi p1 p1_b p1e p1e_b p2 p2_b vdd vss haush_path
xpb vinp outp gpb bpb vcmi p1 p1_b p1e p1e_b p2 p2_b vdd vss haush_path
xna vinn outn gna bna vcmi p1 p1_b p1e p1e_b p2 p2_b vdd vss haush_path
xnb vinn outn gnb bnb vcmi p1 p1_b p1e p1e_b p2 p2_b vdd vss haush_path

* amplifier and its common-mode loop
xota ipa ipb ina inb outp outn foldp foldn cmc_ota nbias pbias vcasn vcasp vdd vss haush_ota
xcmfb outp outn vcmo cmc_sense cmref p1 p1_b q2 q2_b pre pre_b vdd vss haush_cmfb
xtrim t4 t3 t2 t1 t0 foldp foldn ntrim pd vdd vss haush_trim

* estimated wire loads of the undrawn leaves; the OTA and CMFB come extracted
xwpa vinp outp gpa vcmi vss haush_path_wires
xwpb vinp outp gpb vcmi vss haush_path_wires
xwna vinn outn gna vcmi vss haush_path_wires
xwnb vinn outn gnb vcmi vss haush_path_wires
xwtrim t4 t3 t2 t1 t0 foldp foldn ntrim pd vdd vss haush_trim_wires
.ends haush_sh_core

.include wires/haush_path.spice
.include wires/haush_trim.spice
