v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -800 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -700 -770 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -700 -740 0 0 {name=p3 lab=vcmo}
C {devices/opin.sym} -700 -710 0 0 {name=p4 lab=cmc}
C {devices/ipin.sym} -700 -680 0 0 {name=p5 lab=cmref}
C {devices/ipin.sym} -700 -650 0 0 {name=p6 lab=ph1}
C {devices/ipin.sym} -700 -620 0 0 {name=p7 lab=ph1_b}
C {devices/ipin.sym} -700 -590 0 0 {name=p8 lab=ph2}
C {devices/ipin.sym} -700 -560 0 0 {name=p9 lab=ph2_b}
C {devices/ipin.sym} -700 -530 0 0 {name=p10 lab=preset}
C {devices/ipin.sym} -700 -500 0 0 {name=p11 lab=preset_b}
C {devices/iopin.sym} -700 -470 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -700 -440 0 0 {name=p13 lab=vss}
T {sense capacitors} -460 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -560 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -590 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -400 -530 0 1 {name=l2 sig_type=std_logic lab=cmc}
T {100 fF} -360 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -560 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -590 0 1 {name=l3 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -200 -530 0 1 {name=l4 sig_type=std_logic lab=cmc}
T {100 fF} -160 -570 0 0 0.25 0.25 {}
T {refresh capacitors, 50 fF: a third of the error per cycle and little extra load in hold} 40 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -560 0 0 {name=CRP model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -590 0 1 {name=l5 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l6 sig_type=std_logic lab=rbp}
C {sky130_fd_pr/nfet_01v8.sym} 260 -620 0 0 {name=MRP1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -650 0 1 {name=l7 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 280 -590 0 1 {name=l8 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 240 -620 0 0 {name=l9 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 280 -620 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -480 0 0 {name=MRP2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -510 0 1 {name=l11 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 280 -450 0 1 {name=l12 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 240 -480 0 0 {name=l13 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 280 -480 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 -620 0 0 {name=MRP3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -650 0 1 {name=l15 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 480 -590 0 1 {name=l16 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 440 -620 0 0 {name=l17 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 480 -620 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 -480 0 0 {name=MRP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -510 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 -450 0 1 {name=l20 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 440 -480 0 0 {name=l21 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 480 -480 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 -620 0 0 {name=MRP5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -650 0 1 {name=l23 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 680 -590 0 1 {name=l24 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 640 -620 0 0 {name=l25 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 680 -620 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -340 0 0 {name=MRP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -370 0 1 {name=l27 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 280 -310 0 1 {name=l28 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 240 -340 0 0 {name=l29 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 280 -340 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -560 0 0 {name=CRN model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -590 0 1 {name=l31 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l32 sig_type=std_logic lab=rbn}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -620 0 0 {name=MRN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -650 0 1 {name=l33 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 1080 -590 0 1 {name=l34 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1040 -620 0 0 {name=l35 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1080 -620 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -480 0 0 {name=MRN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -510 0 1 {name=l37 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 1080 -450 0 1 {name=l38 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1040 -480 0 0 {name=l39 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1080 -480 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -620 0 0 {name=MRN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -650 0 1 {name=l41 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 1280 -590 0 1 {name=l42 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1240 -620 0 0 {name=l43 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1280 -620 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -480 0 0 {name=MRN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -510 0 1 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1280 -450 0 1 {name=l46 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 1240 -480 0 0 {name=l47 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 1280 -480 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -620 0 0 {name=MRN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -650 0 1 {name=l49 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 1480 -590 0 1 {name=l50 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1440 -620 0 0 {name=l51 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1480 -620 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -340 0 0 {name=MRN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -370 0 1 {name=l53 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1080 -310 0 1 {name=l54 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 1040 -340 0 0 {name=l55 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 1080 -340 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {output short in ph1, NMOS because vcmo sits at 0.85 V} -460 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -120 0 0 {name=MSHP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -380 -90 0 1 {name=l58 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} -420 -120 0 0 {name=l59 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} -380 -120 0 1 {name=l60 sig_type=std_logic lab=vss}
T {4 um: outputs within 1 mV of each other in 2 ns} -340 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -120 0 0 {name=MSHN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l62 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l63 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MSHD L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l65 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l66 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l67 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l68 sig_type=std_logic lab=vss}
T {preset, outputs may start anywhere} 240 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=MPRPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l70 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l71 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -120 0 0 {name=MPRPP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l73 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l74 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l75 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MPRNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l77 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l78 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l79 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -120 0 0 {name=MPRNP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l81 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l82 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l83 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -120 0 0 {name=MPRC L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l85 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l86 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l87 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l88 sig_type=std_logic lab=vss}

T {strike recovery: cmc back to cmref in every ph1, so a struck charge is gone by the next hold} 1300 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -120 0 0 {name=MRST L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l900 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l901 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l902 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l903 sig_type=std_logic lab=vss}
T {clamp: off near 0.65 V, catches electrons below about 0.4 V} 1300 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 120 0 0 {name=MCLP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l904 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l905 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l906 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l907 sig_type=std_logic lab=vss}
