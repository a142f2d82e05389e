HAUSH strike recovery, 0.5 pC of electrons on a floating node
.include include/references.spice
.include include/phases.spice
.include include/load_phases.spice
.include include/mdac_load.spice
.include include/core_bench.spice
.include include/joined.spice
.include ../spice/haush_sh.spice
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

* 0.5 pC double exponential, 5 ps rise and 200 ps fall, 20 ns into the hold of a
* +0.5 V sample after the warm-up; the next sample is -0.5 V, a full step from
* the shorted outputs. struck picks the node: 1 a top plate (sister gate), 2 a
* bottom plate, 3 cmc, 4 cmref, 5 nbias, 6 pbias, 7 vcasn, 8 vcasp; 0 runs
* the top plate and then the bottom plate and gives the worse, and two digits
* (34) run both nodes after one unstruck run.
* Two warm-up cycles: the preset ends 400 ns in, and the struck and unstruck
* runs share the warm-up. At ss_cold, two and four warm-up cycles gave the same
* figures within 2 uV for the plates and for cmc and cmref. warm stays even, so
* that the struck sample is the +0.5 V one, and equal to the warm of .control.
.param alternate=1 warm=2 struck=0 qstrike=0
.param tstrike={(warm+1)*tcyc+thold_start+20n}
.param charge_time={195p}
vstruck struck_level 0 {struck}
istrike_1 gpa 0 exp(0 {(struck==1)*qstrike/charge_time} {tstrike} 5p {tstrike} 200p)
istrike_2 bpa 0 exp(0 {(struck==2)*qstrike/charge_time} {tstrike} 5p {tstrike} 200p)
istrike_3 cmc 0 exp(0 {(struck==3)*qstrike/charge_time} {tstrike} 5p {tstrike} 200p)
istrike_4 cmref 0 exp(0 {(struck==4)*qstrike/charge_time} {tstrike} 5p {tstrike} 200p)
istrike_5 nbias 0 exp(0 {(struck==5)*qstrike/charge_time} {tstrike} 5p {tstrike} 200p)
istrike_6 pbias 0 exp(0 {(struck==6)*qstrike/charge_time} {tstrike} 5p {tstrike} 200p)
istrike_7 vcasn 0 exp(0 {(struck==7)*qstrike/charge_time} {tstrike} 5p {tstrike} 200p)
istrike_8 vcasp 0 exp(0 {(struck==8)*qstrike/charge_time} {tstrike} 5p {tstrike} 200p)

.control
* runs: unstruck, then each struck node with normal holds and with holds three
* times as long. Values that outlive a run are kept with set, because let writes
* into the run's plot.
let warm = 2
save outp outn gpa bpa cmc vcmi vinp p1e struck_level xsh.xota.tail xsh.xpa.input_gate xsh.xpa.flip_gate
set worst_struck = "0"
set worst_next = "0"
set worst_switch = "0"
set node_low = "10"
set vcmi_low = "10"
set cm_high = "0"
set tail_low = "10"

* unstruck run, which also reads the node to strike
let cycle = 200e-9
let tstop = (warm + 3) * cycle
tran 0.5n $&tstop 0 2n
let vout = v(outp) - v(outn)
let tstruck = (warm + 2) * cycle - 5.5e-9
let tnext = tstruck + cycle
let value = 0
meas tran value find vout at=$&tstruck
set struck_none = "$&value"
meas tran value find vout at=$&tnext
set next_none = "$&value"
let level = v(struck_level)
if level[0] < 0.5
  set cases = ( 1 2 )
else
  let first = floor(level[0] / 10 + 0.01)
  let second = level[0] - 10 * first
  if first > 0
    set cases = ( "$&first" "$&second" )
  else
    set cases = "$&second"
  end
end
foreach node $cases
  alterparam struck=$node
  foreach stretch 1 3
    alterparam qstrike=0.5p
    let hold_time = 95e-9 * $stretch
    alterparam thold=$&hold_time
    reset
    let cycle = 105e-9 + hold_time
    let tstop = (warm + 3) * cycle
    tran 0.5n $&tstop 0 2n
    let vout = v(outp) - v(outn)
    let tstruck = (warm + 2) * cycle - 5.5e-9
    let tnext = tstruck + cycle
    let struck_value = 0
    let next_value = 0
    meas tran struck_value find vout at=$&tstruck
    meas tran next_value find vout at=$&tnext
    if $stretch = 1
      set next_short = "$&next_value"
      let worst = $worst_struck
      let error = 1000 * abs(struck_value - $struck_none)
      if error > worst
        let worst = error
      end
      set worst_struck = "$&worst"
      let worst = $worst_next
      let error = 1000 * abs(next_value - $next_none)
      if error > worst
        let worst = error
      end
      set worst_next = "$&worst"

      * struck node, vcmi and the output common mode through the next sample
      let tstrike = (warm + 1) * cycle + 125e-9
      let low = 0
      if $node = 2
        meas tran low min v(bpa) from=$&tstrike to=$&tnext
      end
      if $node = 1
        meas tran low min v(gpa) from=$&tstrike to=$&tnext
      end
      if $node = 3
        meas tran low min v(cmc) from=$&tstrike to=$&tnext
      end
      if $node < 4
        let worst = $node_low
        if low < worst
          let worst = low
        end
        set node_low = "$&worst"
      end
      meas tran low min v(xsh.xota.tail) from=$&tstrike to=$&tnext
      let worst = $tail_low
      if low < worst
        let worst = low
      end
      set tail_low = "$&worst"
      meas tran low min v(vcmi) from=$&tstrike to=$&tnext
      let worst = $vcmi_low
      if low < worst
        let worst = low
      end
      set vcmi_low = "$&worst"
      let high = 0
      let cm = (v(outp) + v(outn)) / 2
      meas tran high max cm from=$&tstruck to=$&tnext
      let worst = $cm_high
      if high > worst
        let worst = high
      end
      set cm_high = "$&worst"

      * worst terminal voltages of the struck path's switches
      let stress = vector(9)
      let stress[0] = vecmax(abs(v(xsh.xpa.input_gate) - v(bpa)))
      let stress[1] = vecmax(abs(v(xsh.xpa.input_gate) - v(vinp)))
      let stress[2] = vecmax(abs(v(vinp) - v(bpa)))
      let stress[3] = vecmax(abs(v(xsh.xpa.flip_gate) - v(bpa)))
      let stress[4] = vecmax(abs(v(xsh.xpa.flip_gate) - v(outp)))
      let stress[5] = vecmax(abs(v(outp) - v(bpa)))
      let stress[6] = vecmax(abs(v(p1e) - v(gpa)))
      let stress[7] = vecmax(abs(v(p1e) - v(vcmi)))
      let stress[8] = vecmax(abs(v(vcmi) - v(gpa)))
      let worst = $worst_switch
      if vecmax(stress) > worst
        let worst = vecmax(stress)
      end
      set worst_switch = "$&worst"
    else
      let worst = $worst_next
      let error = 1000 * abs(next_value - $next_short)
      if error > worst
        let worst = error
      end
      set worst_next = "$&worst"
    end
  end
end

* figures, worst over the struck nodes
let struck_error_mv = $worst_struck
let next_error_mv = $worst_next
let node_low_v = $node_low
let vcmi_low_v = $vcmi_low
let cm_high_v = $cm_high
let tail_low_v = $tail_low
let switch_max_v = $worst_switch
print node_low_v vcmi_low_v tail_low_v cm_high_v switch_max_v
print struck_error_mv next_error_mv
.endc
.end
