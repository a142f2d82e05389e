* Core under test with the step input of the hold, strike, noise and stability benches
.include core.spice

* input pattern 0, +0.5, 0, -0.5 V differential, changed in the middle of each
* hold; alternate=1 gives +0.5, -0.5, +0.5 and so on
.param tin={thold_start+thold/2} alternate=0
vincm incm 0 0.9
vplus_p inp1 incm pulse(0 0.25 {tin} 1n 1n {tcyc-1n} {(4-2*alternate)*tcyc})
vminus_p inp_s inp1 pulse(0 -0.25 {tin+(2-alternate)*tcyc} 1n 1n {tcyc-1n} {(4-2*alternate)*tcyc})
vplus_n inn1 incm pulse(0 -0.25 {tin} 1n 1n {tcyc-1n} {(4-2*alternate)*tcyc})
vminus_n inn_s inn1 pulse(0 0.25 {tin+(2-alternate)*tcyc} 1n 1n {tcyc-1n} {(4-2*alternate)*tcyc})
rinp inp_s vinp 50
rinn inn_s vinn 50
