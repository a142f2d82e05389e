* Bench clock and next-stage phases in blocks of three cycles, the second held stretch times as long
* The output at the normal end of the long hold is what a normal hold gives,
* and at its own end it is the same hold made stretch times as long. Each
* phase is three pulse sources in series, one pulse per cycle, repeating every
* block. Timing otherwise as phases.spice and load_phases.spice.
.param tgap=5n ttrack=95n thold=95n tedge=0.3n stretch=3
.param tcyc={ttrack+thold+2*tgap}
.param thold_start={2*tgap+ttrack}
.param tlong={stretch*thold}
.param tsecond={tcyc}
.param tthird={2*tcyc+tlong-thold}
.param tblock={tthird+tcyc}

* track
vph1_1 ph1_s ph1_12 pulse(0 {vdd} {tgap} {tedge} {tedge} {ttrack-tedge} {tblock})
vph1_2 ph1_12 ph1_23 pulse(0 {vdd} {tsecond+tgap} {tedge} {tedge} {ttrack-tedge} {tblock})
vph1_3 ph1_23 0 pulse(0 {vdd} {tthird+tgap} {tedge} {tedge} {ttrack-tedge} {tblock})
rph1 ph1_s ph1 100

* early top-plate opening
vph1e_1 ph1e_s ph1e_12 pulse(0 {vdd} {tgap} {tedge} {tedge} {ttrack-tedge-3n} {tblock})
vph1e_2 ph1e_12 ph1e_23 pulse(0 {vdd} {tsecond+tgap} {tedge} {tedge} {ttrack-tedge-3n} {tblock})
vph1e_3 ph1e_23 0 pulse(0 {vdd} {tthird+tgap} {tedge} {tedge} {ttrack-tedge-3n} {tblock})
rph1e ph1e_s ph1e 100

* hold
vph2_1 ph2_s ph2_12 pulse(0 {vdd} {thold_start} {tedge} {tedge} {thold-tedge} {tblock})
vph2_2 ph2_12 ph2_23 pulse(0 {vdd} {tsecond+thold_start} {tedge} {tedge} {tlong-tedge} {tblock})
vph2_3 ph2_23 0 pulse(0 {vdd} {tthird+thold_start} {tedge} {tedge} {thold-tedge} {tblock})
rph2 ph2_s ph2 100

* next stage samples in hold and parks in track
vsample_1 sample sample_12 pulse(0 {vdd} {thold_start} {tedge} {tedge} {thold-tedge} {tblock})
vsample_2 sample_12 sample_23 pulse(0 {vdd} {tsecond+thold_start} {tedge} {tedge} {tlong-tedge} {tblock})
vsample_3 sample_23 0 pulse(0 {vdd} {tthird+thold_start} {tedge} {tedge} {thold-tedge} {tblock})
vsample_b_1 sample_b sample_b_12 pulse({vdd} 0 {thold_start} {tedge} {tedge} {thold-tedge} {tblock})
vsample_b_2 sample_b_12 sample_b_23 pulse(0 {-vdd} {tsecond+thold_start} {tedge} {tedge} {tlong-tedge} {tblock})
vsample_b_3 sample_b_23 0 pulse(0 {-vdd} {tthird+thold_start} {tedge} {tedge} {thold-tedge} {tblock})
vpark_1 park park_12 pulse(0 {vdd} {tgap} {tedge} {tedge} {ttrack-tedge} {tblock})
vpark_2 park_12 park_23 pulse(0 {vdd} {tsecond+tgap} {tedge} {tedge} {ttrack-tedge} {tblock})
vpark_3 park_23 0 pulse(0 {vdd} {tthird+tgap} {tedge} {tedge} {ttrack-tedge} {tblock})
