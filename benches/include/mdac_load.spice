* First MDAC sampling network, one side
* The series switch is a bootstrapped NMOS that conducts while sample is high, as
* the first MDAC's own sampling switch would. The near plate returns to vcmo
* while park is high, which the bench holds through ph1 and through calibration.
* The small-signal benches set load_tie to 1 so that the boosted gate has a DC
* level (vdd above the output while sampling), because the operating point
* can't see the charge on the bootstrap capacitor.
.param load_tie=1e15
.subckt mdac_load out vcmo sample sample_b park vdd vss

* bootstrapped series switch
xseries out gate near vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrack out gate boot_bottom vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboot boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xreset boot_bottom sample_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcharge boot_top gate vdd boot_top sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass boot_top pgate gate boot_top sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpull vdd sample pgate vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart pgate sample boot_bottom vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold pgate gate boot_bottom vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprotect gate vdd mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff mid sample_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep vdd sample_b mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park and far plate
xpark near park vcmo vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfar far vdd vcmo vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap near far sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* DC level of the boosted gate for the small-signal benches
bgate_level gate_level 0 v={v(sample) * (v(out) + v(vdd)) / v(vdd)}
rgate_level gate gate_level {load_tie} noisy=0
.ends mdac_load
