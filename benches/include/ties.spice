* Noiseless DC closure of the floating hold nets
* In hold the loops are closed only through capacitors, so the operating point
* behind .noise and .ac would rest on leakage. Each top plate and the CMFB node
* are driven through 1 GH, open in band, from a level that closes the loops at
* DC around their end-of-hold values from a transient: a top plate follows its
* output as the sampling capacitor would, and cmc follows the output common mode
* as the refresh capacitors would. The ties stay open (tie_r) while the deck's
* transient runs, and the deck closes them for its frozen analyses.
.param tie_pa=0.75 tie_pb=0.75 tie_na=0.75 tie_nb=0.75 tie_cmc=0.63
.param tie_outp=0.85 tie_outn=0.85 tie_r=1e15
btie_pa tie_pa_n 0 v={tie_pa + v(outp) - tie_outp}
btie_pb tie_pb_n 0 v={tie_pb + v(outp) - tie_outp}
btie_na tie_na_n 0 v={tie_na + v(outn) - tie_outn}
btie_nb tie_nb_n 0 v={tie_nb + v(outn) - tie_outn}
btie_cmc tie_cmc_n 0 v={tie_cmc + (v(outp) + v(outn) - tie_outp - tie_outn) / 2}
rtie_pa gpa tie_pa_m {tie_r} noisy=0
ltie_pa tie_pa_m tie_pa_n 1e9
rtie_pb gpb tie_pb_m {tie_r} noisy=0
ltie_pb tie_pb_m tie_pb_n 1e9
rtie_na gna tie_na_m {tie_r} noisy=0
ltie_na tie_na_m tie_na_n 1e9
rtie_nb gnb tie_nb_m {tie_r} noisy=0
ltie_nb tie_nb_m tie_nb_n 1e9
rtie_cmc cmc tie_cmc_m {tie_r} noisy=0
ltie_cmc tie_cmc_m tie_cmc_n 1e9

* The boosted gate of each flip switch floats at DC as well, and left alone it
* settles near vdd, where the switch barely conducts at high outputs. In the
* frozen hold state (tie_flip_r of 1) it is held at its end-of-hold overdrive
* above the output, read from the transient; the bootstrap capacitor carries it
* at AC.
.param tie_flip=1.6 tie_flip_r=1e15
btie_fpa tie_fpa_n 0 v={tie_flip + v(outp)}
btie_fpb tie_fpb_n 0 v={tie_flip + v(outp)}
btie_fna tie_fna_n 0 v={tie_flip + v(outn)}
btie_fnb tie_fnb_n 0 v={tie_flip + v(outn)}
rtie_fpa xsh.xpa.flip_gate tie_fpa_m {tie_flip_r} noisy=0
ltie_fpa tie_fpa_m tie_fpa_n 1e9
rtie_fpb xsh.xpb.flip_gate tie_fpb_m {tie_flip_r} noisy=0
ltie_fpb tie_fpb_m tie_fpb_n 1e9
rtie_fna xsh.xna.flip_gate tie_fna_m {tie_flip_r} noisy=0
ltie_fna tie_fna_m tie_fna_n 1e9
rtie_fnb xsh.xnb.flip_gate tie_fnb_m {tie_flip_r} noisy=0
ltie_fnb tie_fnb_m tie_fnb_n 1e9
