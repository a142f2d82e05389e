v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -800 0 0 {name=p1 lab=pd}
C {devices/opin.sym} -700 -770 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} -700 -740 0 0 {name=p3 lab=pbias}
C {devices/opin.sym} -700 -710 0 0 {name=p4 lab=vcasn}
C {devices/opin.sym} -700 -680 0 0 {name=p5 lab=vcasp}
C {devices/opin.sym} -700 -650 0 0 {name=p6 lab=ntrim}
C {devices/opin.sym} -700 -620 0 0 {name=p7 lab=npre}
C {devices/opin.sym} -700 -590 0 0 {name=p8 lab=cmref}
C {devices/iopin.sym} -700 -560 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -700 -530 0 0 {name=p10 lab=vss}
T {beta multiplier} -460 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=MP1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=MP2 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l6 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l7 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -360 0 0 {name=MN2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -390 0 1 {name=l9 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l10 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} -420 -360 0 0 {name=l11 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -380 -360 0 1 {name=l12 sig_type=std_logic lab=vss}
T {K = 4 sets gm of MN1 to about 1/RB} -340 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -360 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -390 0 1 {name=l13 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -360 0 0 {name=l15 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -180 -360 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -380 -240 0 0 {name=RB W=0.69 L=23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l17 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} -380 -210 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l19 sig_type=std_logic lab=vss}
T {5.5 uA at tt} -340 -250 0 0 0.25 0.25 {}
T {start-up, idle once ngate is up} -460 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -40 0 0 {name=MSP L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -10 0 1 {name=l21 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -420 -40 0 0 {name=l22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -380 -40 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} -340 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MSN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 1 {name=l24 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -380 130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 100 0 0 {name=l26 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -380 100 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MSR L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l28 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -180 130 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 100 0 0 {name=l30 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -180 100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -40 0 0 {name=MSK L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l32 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -180 -10 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -40 0 0 {name=l34 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -180 -40 0 1 {name=l35 sig_type=std_logic lab=vss}
T {power-down} -460 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 330 0 1 {name=l37 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} -420 300 0 0 {name=l38 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -380 300 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 440 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 410 0 1 {name=l40 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} -380 470 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 440 0 0 {name=l42 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -380 440 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 330 0 1 {name=l45 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -220 300 0 0 {name=l46 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} -180 300 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 440 0 0 {name=MDN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 410 0 1 {name=l48 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -180 470 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 440 0 0 {name=l50 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -180 440 0 1 {name=l51 sig_type=std_logic lab=vss}
T {tail and output sink reference} 40 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MPNB L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l53 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l54 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -360 0 0 {name=MNB L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l56 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l58 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l59 sig_type=std_logic lab=vss}
T {1 uA/um like the tail, 10 uA so that nbias recovers from holes within one track} 160 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -220 0 0 {name=MZNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l60 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l62 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l63 sig_type=std_logic lab=vss}
T {folding source reference, 11 uA so that pbias recovers from 0.5 pC of holes within one track} 300 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -500 0 0 {name=MPB L=1 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -530 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -470 0 1 {name=l65 sig_type=std_logic lab=pbcas}
C {devices/lab_pin.sym} 340 -500 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 -500 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {replica of the folding source at its own Vds} 420 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -360 0 0 {name=MPBC L=0.5 W=22 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -390 0 1 {name=l68 sig_type=std_logic lab=pbcas}
C {devices/lab_pin.sym} 380 -330 0 1 {name=l69 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 340 -360 0 0 {name=l70 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 380 -360 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 -220 0 0 {name=MNPB L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -250 0 1 {name=l72 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -220 0 0 {name=l74 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 380 -220 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 -80 0 0 {name=MZPB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -110 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l77 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l78 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {NMOS cascode gate} 560 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -500 0 0 {name=MPCN L=1 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -530 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -470 0 1 {name=l81 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 600 -500 0 0 {name=l82 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 640 -500 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 -360 0 0 {name=MCN L=0.5 W=3.6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -390 0 1 {name=l84 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l85 sig_type=std_logic lab=cnsrc}
C {devices/lab_pin.sym} 600 -360 0 0 {name=l86 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 640 -360 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 -240 0 0 {name=RCN W=0.69 L=88 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l88 sig_type=std_logic lab=cnsrc}
C {devices/lab_pin.sym} 640 -210 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l90 sig_type=std_logic lab=vss}
T {sets Vds of the output sinks} 680 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=MZCN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l91 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l93 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l94 sig_type=std_logic lab=vss}
T {PMOS cascode gate} 820 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 -500 0 0 {name=RCP W=0.69 L=141 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l96 sig_type=std_logic lab=cpsrc}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l97 sig_type=std_logic lab=vss}
T {sets Vds of the folding sources} 940 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -360 0 0 {name=MCP L=0.5 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l98 sig_type=std_logic lab=cpsrc}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l99 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 -360 0 0 {name=l100 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 900 -360 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 -220 0 0 {name=MNCP L=1 W=7.2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l102 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 900 -190 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l104 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -80 0 0 {name=MZCP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -110 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l107 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 -80 0 0 {name=l108 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {trim unit reference} 1080 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -500 0 0 {name=MPNT L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -530 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -470 0 1 {name=l111 sig_type=std_logic lab=ntrim}
C {devices/lab_pin.sym} 1120 -500 0 0 {name=l112 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1160 -500 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -360 0 0 {name=MNT L=2 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -390 0 1 {name=l114 sig_type=std_logic lab=ntrim}
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l116 sig_type=std_logic lab=ntrim}
C {devices/lab_pin.sym} 1160 -360 0 1 {name=l117 sig_type=std_logic lab=vss}
T {6.5 trim units, LSB 1 mV at tt} 1200 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -220 0 0 {name=MZNT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l118 sig_type=std_logic lab=ntrim}
C {devices/lab_pin.sym} 1160 -190 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l120 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1160 -220 0 1 {name=l121 sig_type=std_logic lab=vss}
T {preamp reference, 10 uA} 1340 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MPNP L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l123 sig_type=std_logic lab=npre}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l124 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -360 0 0 {name=MNP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l126 sig_type=std_logic lab=npre}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -360 0 0 {name=l128 sig_type=std_logic lab=npre}
C {devices/lab_pin.sym} 1420 -360 0 1 {name=l129 sig_type=std_logic lab=vss}
T {fixed interface: 2/1 at 10 uA} 1460 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -220 0 0 {name=MZNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l130 sig_type=std_logic lab=npre}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l132 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l133 sig_type=std_logic lab=vss}
T {CMFB reference: half-scale replica of one output branch} 1600 -1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1100 0 0 {name=MRS L=1 W=61 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1130 0 1 {name=l900 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -1070 0 1 {name=l901 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 1580 -1100 0 0 {name=l902 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1620 -1100 0 1 {name=l903 sig_type=std_logic lab=vdd}
T {half a folding source} 1660 -1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -800 0 0 {name=MRT L=1 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -830 0 1 {name=l904 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 1920 -770 0 1 {name=l905 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l906 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1920 -800 0 1 {name=l907 sig_type=std_logic lab=vss}
T {half of one side of the tail} 1960 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -950 0 0 {name=MRTC L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -980 0 1 {name=l908 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 1920 -920 0 1 {name=l909 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 1880 -950 0 0 {name=l910 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1920 -950 0 1 {name=l911 sig_type=std_logic lab=vss}
T {holds rtail near the tail node} 1960 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -950 0 0 {name=MRD L=2 W=57 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -980 0 1 {name=l912 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 2220 -920 0 1 {name=l913 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -950 0 0 {name=l914 sig_type=std_logic lab=ntrim}
C {devices/lab_pin.sym} 2220 -950 0 1 {name=l915 sig_type=std_logic lab=vss}
T {half the trim current of one side} 2260 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -950 0 0 {name=MRX L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -980 0 1 {name=l900 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 2520 -920 0 1 {name=l901 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -950 0 0 {name=l902 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2520 -950 0 1 {name=l903 sig_type=std_logic lab=vss}
T {half of one side of the cross-pair tail} 2560 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -950 0 0 {name=MRC L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -980 0 1 {name=l916 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 1620 -920 0 1 {name=l917 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1580 -950 0 0 {name=l918 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1620 -950 0 1 {name=l919 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -800 0 0 {name=MRNC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l920 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l921 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l922 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l923 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -650 0 0 {name=MRSK L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=l924 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l925 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -650 0 0 {name=l926 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1620 -650 0 1 {name=l927 sig_type=std_logic lab=vss}
T {one OTA sink: cmref is its gate at the branch current} 1660 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -220 0 0 {name=MZCM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -250 0 1 {name=l142 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1680 -190 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 -220 0 0 {name=l144 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1680 -220 0 1 {name=l145 sig_type=std_logic lab=vss}
T {line decoupling, 2 pF: cmref and ntrim see the CMFB and trim switching} 1400 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -600 0 0 {name=Cdec_cmref model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -630 0 0 {name=l_dec_cmref_top sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1440 -570 0 0 {name=l_dec_cmref_bottom sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -600 0 0 {name=Cdec_ntrim model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -630 0 0 {name=l_dec_ntrim_top sig_type=std_logic lab=ntrim}
C {devices/lab_pin.sym} 1560 -570 0 0 {name=l_dec_ntrim_bottom sig_type=std_logic lab=vss}
