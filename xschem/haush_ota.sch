v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -700 0 0 {name=p1 lab=inpa}
C {devices/ipin.sym} -600 -670 0 0 {name=p2 lab=inpb}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=inna}
C {devices/ipin.sym} -600 -610 0 0 {name=p4 lab=innb}
C {devices/opin.sym} -600 -580 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -600 -550 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -600 -520 0 0 {name=p7 lab=foldp}
C {devices/iopin.sym} -600 -490 0 0 {name=p8 lab=foldn}
C {devices/ipin.sym} -600 -460 0 0 {name=p9 lab=cmc}
C {devices/ipin.sym} -600 -430 0 0 {name=p10 lab=nbias}
C {devices/ipin.sym} -600 -400 0 0 {name=p11 lab=pbias}
C {devices/ipin.sym} -600 -370 0 0 {name=p12 lab=vcasn}
C {devices/ipin.sym} -600 -340 0 0 {name=p13 lab=vcasp}
C {devices/iopin.sym} -600 -310 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p15 lab=vss}
T {folding sources} -160 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -500 0 0 {name=MPSP L=1 W=122 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -470 0 1 {name=l2 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -80 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {wide and long: saturated at 0.18 V at ss_cold} -40 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MPSN L=1 W=122 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l6 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -360 0 0 {name=MPCP L=0.5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -390 0 1 {name=l9 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l10 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -120 -360 0 0 {name=l11 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -80 -360 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {short L keeps the folding pole near 3x the loop crossover} -40 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=MPCN L=0.5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l13 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l15 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -220 0 0 {name=MNCP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -80 -190 0 1 {name=l18 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} -120 -220 0 0 {name=l19 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {20 uA branch for gain} -40 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=MNCN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l22 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l23 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -80 0 0 {name=MNBP L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l25 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l27 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -80 0 0 {name=MNMP L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l29 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l31 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
T {whole sink on cmc: the common-mode loop must settle within the hold} 40 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -80 0 0 {name=MNBN L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -110 0 1 {name=l33 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l35 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 240 -80 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MNMN L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l37 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l39 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l40 sig_type=std_logic lab=vss}
T {input sisters A and B} 620 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -400 0 0 {name=MINPA L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -430 0 1 {name=l41 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l43 sig_type=std_logic lab=inpa}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {30/0.5 lvt: weak inversion, pair sigma near 1.4 mV, tail 0.17 V at ss_cold} 620 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -400 0 0 {name=MINPB L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l45 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l47 sig_type=std_logic lab=inpb}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -400 0 0 {name=MINNA L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l49 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l50 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l51 sig_type=std_logic lab=inna}
C {devices/lab_pin.sym} 940 -400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -400 0 0 {name=MINNB L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -430 0 1 {name=l53 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1080 -370 0 1 {name=l54 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=l55 sig_type=std_logic lab=innb}
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -240 0 0 {name=MTAIL L=1 W=112 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -270 0 1 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 870 -210 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 -240 0 0 {name=l59 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 870 -240 0 1 {name=l60 sig_type=std_logic lab=vss}
T {about 150 uA from nbias at 1 uA/um} 910 -250 0 0 0.25 0.25 {}
T {cross-coupled pair, negative conductance on the folding nodes} 560 -180 0 0 0.25 0.25 {}
T {Its tail is sized to cancel about 70% of the folding-node conductance. Never let it reach 100%: the folding nodes would then latch.} 560 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -100 0 0 {name=MXP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l61 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l62 sig_type=std_logic lab=xtail}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l63 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -100 0 0 {name=MXN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l65 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l66 sig_type=std_logic lab=xtail}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l67 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 710 20 0 0 {name=MXT L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 -10 0 1 {name=l69 sig_type=std_logic lab=xtail}
C {devices/lab_pin.sym} 730 50 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 690 20 0 0 {name=l71 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 730 20 0 1 {name=l72 sig_type=std_logic lab=vss}
T {compensation} 1180 -640 0 0 0.25 0.25 {}
T {1 pF across the outputs keeps 60 degrees when the MDAC is off; split in two so each output sees the same MIM bottom plate} 1180 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -500 0 0 {name=Ccomp_p model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l_ccp_top sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l_ccp_bottom sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -500 0 0 {name=Ccomp_n model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -530 0 0 {name=l_ccn_top sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1340 -470 0 0 {name=l_ccn_bottom sig_type=std_logic lab=outp}
T {bias decoupling} 1180 -380 0 0 0.25 0.25 {}
T {2 pF each: large output steps kick the bias lines through Cgd, and the diodes alone recover in 30 ns} 1180 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -260 0 0 {name=Cdec_pbias model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l_dec_pbias_top sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l_dec_pbias_bottom sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -260 0 0 {name=Cdec_vcasp model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -290 0 0 {name=l_dec_vcasp_top sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1340 -230 0 0 {name=l_dec_vcasp_bottom sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -260 0 0 {name=Cdec_nbias model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -290 0 0 {name=l_dec_nbias_top sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1460 -230 0 0 {name=l_dec_nbias_bottom sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -260 0 0 {name=Cdec_vcasn model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -290 0 0 {name=l_dec_vcasn_top sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1580 -230 0 0 {name=l_dec_vcasn_bottom sig_type=std_logic lab=vss}
T {folding clamps: off near 1.5 V, they catch a folding node that falls below about 0.7 V while a step slews} 1700 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=MCLP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l900 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l901 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l902 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l903 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=MCLN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l904 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l905 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l906 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l907 sig_type=std_logic lab=vdd}
