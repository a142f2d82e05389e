v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vout}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -480 -340 0 0 {name=p13 lab=bottom}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vcmi}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=p1_b}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=p1e}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=p1e_b}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=p2_b}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=vss}
T {input switch, bootstrapped} -40 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Minput L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=input_gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 67, 120 ohm worst at ss_cold} 70 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Minput_track L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=input_gate}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=input_bottom}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {weak, limits the turn-off crowbar} 370 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Cinput_boot model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 sig_type=std_logic lab=input_top}
C {devices/lab_pin.sym} 900 30 0 1 {name=l10 sig_type=std_logic lab=input_bottom}
T {0.29 pF, 7x the boosted-node load} 950 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Minput_reset L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=input_bottom}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {outruns the track device at turn-off} 1270 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Minput_charge L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=input_top}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 sig_type=std_logic lab=input_gate}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l18 sig_type=std_logic lab=input_top}
T {well on the boosted node} 70 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=Minput_pass L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l19 sig_type=std_logic lab=input_top}
C {devices/lab_pin.sym} 280 200 0 0 {name=l20 sig_type=std_logic lab=input_pgate}
C {devices/lab_pin.sym} 320 170 0 1 {name=l21 sig_type=std_logic lab=input_gate}
C {devices/lab_pin.sym} 320 200 0 1 {name=l22 sig_type=std_logic lab=input_top}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Minput_pull L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long, so that at turn-off it cannot push current through the hold device into the boosted node} 670 160 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l24 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 sig_type=std_logic lab=input_pgate}
C {devices/lab_pin.sym} 620 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Minput_start L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l27 sig_type=std_logic lab=input_pgate}
C {devices/lab_pin.sym} 880 200 0 0 {name=l28 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 920 230 0 1 {name=l29 sig_type=std_logic lab=input_bottom}
C {devices/lab_pin.sym} 920 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Minput_hold L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l31 sig_type=std_logic lab=input_pgate}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l32 sig_type=std_logic lab=input_gate}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l33 sig_type=std_logic lab=input_bottom}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l34 sig_type=std_logic lab=vss}
T {keeps the pass gate at the source level} 1270 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Minput_protect L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l35 sig_type=std_logic lab=input_gate}
C {devices/lab_pin.sym} -20 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l37 sig_type=std_logic lab=input_mid}
C {devices/lab_pin.sym} 20 400 0 1 {name=l38 sig_type=std_logic lab=vss}
T {splits the boosted gate voltage} 70 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Minput_off L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l39 sig_type=std_logic lab=input_mid}
C {devices/lab_pin.sym} 280 400 0 0 {name=l40 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 320 430 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l42 sig_type=std_logic lab=vss}
T {slower than the reset, so the gate falls with the capacitor} 370 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Minput_keep L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l44 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 620 370 0 1 {name=l45 sig_type=std_logic lab=input_mid}
C {devices/lab_pin.sym} 620 400 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {parks the stack middle at vdd while on} 670 360 0 0 0.3 0.3 {}
T {flip switch, bootstrapped} -40 660 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mflip L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l47 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -20 800 0 0 {name=l48 sig_type=std_logic lab=flip_gate}
C {devices/lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 20 800 0 1 {name=l50 sig_type=std_logic lab=vss}
T {sinks bottom-plate strikes} 70 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Mflip_track L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l51 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 280 800 0 0 {name=l52 sig_type=std_logic lab=flip_gate}
C {devices/lab_pin.sym} 320 830 0 1 {name=l53 sig_type=std_logic lab=flip_bottom}
C {devices/lab_pin.sym} 320 800 0 1 {name=l54 sig_type=std_logic lab=vss}
T {weak, limits the turn-off crowbar} 370 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=Cflip_boot model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l55 sig_type=std_logic lab=flip_top}
C {devices/lab_pin.sym} 900 830 0 1 {name=l56 sig_type=std_logic lab=flip_bottom}
T {0.29 pF, 7x the boosted-node load} 950 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=Mflip_reset L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l57 sig_type=std_logic lab=flip_bottom}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l58 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l60 sig_type=std_logic lab=vss}
T {outruns the track device at turn-off} 1270 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mflip_charge L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l61 sig_type=std_logic lab=flip_top}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=flip_gate}
C {devices/lab_pin.sym} 20 970 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=flip_top}
T {well on the boosted node} 70 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=Mflip_pass L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l65 sig_type=std_logic lab=flip_top}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l66 sig_type=std_logic lab=flip_pgate}
C {devices/lab_pin.sym} 320 970 0 1 {name=l67 sig_type=std_logic lab=flip_gate}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l68 sig_type=std_logic lab=flip_top}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=Mflip_pull L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long, so that at turn-off it cannot push current through the hold device into the boosted node} 670 960 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l70 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 620 970 0 1 {name=l71 sig_type=std_logic lab=flip_pgate}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=Mflip_start L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l73 sig_type=std_logic lab=flip_pgate}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l74 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l75 sig_type=std_logic lab=flip_bottom}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=Mflip_hold L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l77 sig_type=std_logic lab=flip_pgate}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l78 sig_type=std_logic lab=flip_gate}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l79 sig_type=std_logic lab=flip_bottom}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {keeps the pass gate at the source level} 1270 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mflip_protect L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l81 sig_type=std_logic lab=flip_gate}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l83 sig_type=std_logic lab=flip_mid}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {splits the boosted gate voltage} 70 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=Mflip_off L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l85 sig_type=std_logic lab=flip_mid}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l86 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {slower than the reset, so the gate falls with the capacitor} 370 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=Mflip_keep L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l90 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l91 sig_type=std_logic lab=flip_mid}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {parks the stack middle at vdd while on} 670 1160 0 0 0.3 0.3 {}
T {sampling capacitor and top-plate switch} 1600 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=Csample model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l93 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l94 sig_type=std_logic lab=bottom}
T {0.5 pF, top plate on the OTA gate} 1750 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=Mtop L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l95 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l96 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l97 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l98 sig_type=std_logic lab=vss}
T {W/L 20 passes vcmi at ss_cold} 1770 260 0 0 0.3 0.3 {}
