HAUSH model comparison: the transistor hold configuration read as the model bench needs it
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/references.spice
.include $ROOT/benches/include/phases.spice
.include $ROOT/benches/include/load_phases.spice
.include $ROOT/benches/include/mdac_load.spice
.include $ROOT/benches/include/core.spice
.include $ROOT/benches/include/joined.spice
.include $ROOT/spice/haush_sh.spice
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

* Two warm-up cycles at zero, then +0.5 and -0.5 V differential in turn, with
* -1 and +1 V in samples 6 and 7 in place of the third pair. The input changes
* in the middle of each hold. run=0 holds normally for eight samples, run=1
* adds 0.05, 0.1, 0.2, 0.5, 0.7 and 1 pC of electrons on a positive-side top
* plate 20 ns into the hold of each +0.5 V sample from the third and runs for
* fourteen, and run=2 holds the first four three times as long.
.param run=$RUN
.param tin={thold_start+thold/2}
vincm incm 0 0.9
vsignal_p inp_s incm pwl(0 0 {tin+1*tcyc} 0 {tin+1*tcyc+1n} 0.25 {tin+2*tcyc} 0.25 {tin+2*tcyc+1n} -0.25
+ {tin+3*tcyc} -0.25 {tin+3*tcyc+1n} 0.25 {tin+4*tcyc} 0.25 {tin+4*tcyc+1n} -0.25
+ {tin+5*tcyc} -0.25 {tin+5*tcyc+1n} {0.25-0.75*(run==0)} {tin+6*tcyc} {0.25-0.75*(run==0)}
+ {tin+6*tcyc+1n} {-0.25+0.75*(run==0)}
+ {tin+7*tcyc} {-0.25+0.75*(run==0)} {tin+7*tcyc+1n} 0.25 {tin+8*tcyc} 0.25 {tin+8*tcyc+1n} -0.25
+ {tin+9*tcyc} -0.25 {tin+9*tcyc+1n} 0.25 {tin+10*tcyc} 0.25 {tin+10*tcyc+1n} -0.25
+ {tin+11*tcyc} -0.25 {tin+11*tcyc+1n} 0.25 {tin+12*tcyc} 0.25 {tin+12*tcyc+1n} -0.25
+ {tin+13*tcyc} -0.25)
esignal_n inn_s incm inp_s incm -1
rinp inp_s vinp 50
rinn inn_s vinn 50

* strikes, 5 ps rise and 200 ps fall
.param struck={run==1} charge_time=195p tstrike={thold_start+20n}
istrike_2 gpa 0 exp(0 {struck*0.05p/charge_time} {2*tcyc+tstrike} 5p {2*tcyc+tstrike} 200p)
istrike_4 gpa 0 exp(0 {struck*0.1p/charge_time} {4*tcyc+tstrike} 5p {4*tcyc+tstrike} 200p)
istrike_6 gpa 0 exp(0 {struck*0.2p/charge_time} {6*tcyc+tstrike} 5p {6*tcyc+tstrike} 200p)
istrike_8 gpa 0 exp(0 {struck*0.5p/charge_time} {8*tcyc+tstrike} 5p {8*tcyc+tstrike} 200p)
istrike_10 gpa 0 exp(0 {struck*0.7p/charge_time} {10*tcyc+tstrike} 5p {10*tcyc+tstrike} 200p)
istrike_12 gpa 0 exp(0 {struck*1p/charge_time} {12*tcyc+tstrike} 5p {12*tcyc+tstrike} 200p)

.control
set num_threads=1
save outp outn foldp foldn cmc gpa xsh.xpa.flip_gate xsh.xpa.input_gate xsh.xota.tail
set numdgt=12
let run = $RUN
let samples = 8
let hold_time = 95e-9
if run = 1
  let samples = 14
end
if run = 2
  let samples = 4
  let hold_time = 285e-9
  alterparam thold=285e-9
  reset
end
let cycle = 105e-9 + hold_time
let tstop = samples * cycle
tran 0.5n $&tstop 0 2n
let vout = v(outp) - v(outn)
wrdata vout.dat vout
if run = 0
  let fold_low_v = 10
  let low = 0
  meas tran low min v(foldp) from=400e-9 to=$&tstop
  let fold_low_v = low
  meas tran low min v(foldn) from=400e-9 to=$&tstop
  if low < fold_low_v
    let fold_low_v = low
  end
  print fold_low_v
  wrdata waves.dat vout v(foldp) v(foldn) v(cmc) v(gpa) v(xsh.xpa.flip_gate) v(xsh.xpa.input_gate) v(xsh.xota.tail)
end
.endc
.end
