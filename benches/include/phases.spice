* Bench clock phases through 100 ohm with 0.3 ns edges
* ph1 tracks, ph1e opens the top plates 3 ns earlier, ph2 holds, and clk rises
* in the middle of ph1, long after the latch has fired at the end of ph2.
* frozen=1 holds the hold state (ph2 high) and frozen=2 the track state (ph1
* and ph1e high), for the small-signal benches. clk_skew moves clk within ph1.
.param tgap=5n ttrack=95n thold=95n tedge=0.3n frozen=0 clk_skew=0
.param tcyc={ttrack+thold+2*tgap}
.param thold_start={2*tgap+ttrack}
.param track_low={vdd*(frozen==2)} track_high={vdd*(frozen!=1)}
.param hold_low={vdd*(frozen==1)} hold_high={vdd*(frozen!=2)}
vph1 ph1_s 0 pulse({track_low} {track_high} {tgap} {tedge} {tedge} {ttrack-tedge} {tcyc})
rph1 ph1_s ph1 100
vph1e ph1e_s 0 pulse({track_low} {track_high} {tgap} {tedge} {tedge} {ttrack-tedge-3n} {tcyc})
rph1e ph1e_s ph1e 100
vph2 ph2_s 0 pulse({hold_low} {hold_high} {thold_start} {tedge} {tedge} {thold-tedge} {tcyc})
rph2 ph2_s ph2 100
vclk clk_s 0 pulse(0 {vdd} {tgap+ttrack/2+clk_skew} {tedge} {tedge} {tcyc/2-tedge} {tcyc})
rclk clk_s clk 100
