* Strikes in successive blocks of three samples, for the strike decks
* Each block holds +0.5 V (struck), -0.5 V (next, held three times as long) and
* +0.5 V (after next), in the phases of block_phases.spice. One warm-up block
* and one unstruck reference block come first, and each later block strikes one
* node 20 ns into the hold of its first sample. The digits of struck name the
* nodes that collect electrons, in block order, and then those of holes the
* nodes that collect holes: 1 a top plate (sister gate), 2 a bottom plate,
* 3 cmc, 4 cmref, 5 nbias, 6 pbias, 7 vcasn, 8 vcasp, 9 foldp, 0 foldn. A code
* of 0 strikes nothing. Holes go only to nets with a p+ drain or source on them.
* The preset ends 400 ns in, inside the warm-up block.
.param qstrike=0.5p charge_time=195p
.func count(code) {(code > 0) * (floor(log10(max(code, 1))) + 1)}
.func dig(code, i) {floor(code / pwr(10, count(code) - 1 - i)) - 10 * floor(code / pwr(10, count(code) - i))}
.func at(code, i, node) {(i < count(code)) * (dig(code, i) == node)}
.func present(code, node) {at(code, 0, node) + at(code, 1, node) + at(code, 2, node) + at(code, 3, node)
+ + at(code, 4, node) + at(code, 5, node) + at(code, 6, node) + at(code, 7, node) + at(code, 8, node)
+ + at(code, 9, node)}
.func place(code, node) {at(code, 0, node) + 2 * at(code, 1, node) + 3 * at(code, 2, node)
+ + 4 * at(code, 3, node) + 5 * at(code, 4, node) + 6 * at(code, 5, node) + 7 * at(code, 6, node)
+ + 8 * at(code, 7, node) + 9 * at(code, 8, node) + 10 * at(code, 9, node)}
.func tstrike(block) {(block + 1) * tblock + thold_start + 20n}
.func electrons(node) {present(struck, node) * qstrike / charge_time}
.func holes_in(node) {present(holes, node) * qstrike / charge_time}
.func telectrons(node) {tstrike(place(struck, node))}
.func tholes(node) {tstrike(count(struck) + place(holes, node))}
* the codes and timing again, for the measurements
.csparam electron_code={struck} hole_code={holes} supply={vdd}
.csparam cycle={tcyc} block_time={tblock} long_end={tthird} hold_start={thold_start}

* electrons leave the node, holes enter it
istrike_e1 gpa 0 exp(0 {electrons(1)} {telectrons(1)} 5p {telectrons(1)} 200p)
istrike_e2 bpa 0 exp(0 {electrons(2)} {telectrons(2)} 5p {telectrons(2)} 200p)
istrike_e3 cmc 0 exp(0 {electrons(3)} {telectrons(3)} 5p {telectrons(3)} 200p)
istrike_e4 cmref 0 exp(0 {electrons(4)} {telectrons(4)} 5p {telectrons(4)} 200p)
istrike_e5 nbias 0 exp(0 {electrons(5)} {telectrons(5)} 5p {telectrons(5)} 200p)
istrike_e6 pbias 0 exp(0 {electrons(6)} {telectrons(6)} 5p {telectrons(6)} 200p)
istrike_e7 vcasn 0 exp(0 {electrons(7)} {telectrons(7)} 5p {telectrons(7)} 200p)
istrike_e8 vcasp 0 exp(0 {electrons(8)} {telectrons(8)} 5p {telectrons(8)} 200p)
istrike_e9 foldp 0 exp(0 {electrons(9)} {telectrons(9)} 5p {telectrons(9)} 200p)
istrike_e0 foldn 0 exp(0 {electrons(0)} {telectrons(0)} 5p {telectrons(0)} 200p)
istrike_h4 0 cmref exp(0 {holes_in(4)} {tholes(4)} 5p {tholes(4)} 200p)
istrike_h5 0 nbias exp(0 {holes_in(5)} {tholes(5)} 5p {tholes(5)} 200p)
istrike_h6 0 pbias exp(0 {holes_in(6)} {tholes(6)} 5p {tholes(6)} 200p)
istrike_h7 0 vcasn exp(0 {holes_in(7)} {tholes(7)} 5p {tholes(7)} 200p)
istrike_h8 0 vcasp exp(0 {holes_in(8)} {tholes(8)} 5p {tholes(8)} 200p)
istrike_h9 0 foldp exp(0 {holes_in(9)} {tholes(9)} 5p {tholes(9)} 200p)
istrike_h0 0 foldn exp(0 {holes_in(0)} {tholes(0)} 5p {tholes(0)} 200p)

* input +0.5 V differential, -0.5 V in the second sample of every block,
* changed in the middle of the hold before it
.param tminus={thold_start + thold/2}
.param wminus={tsecond + thold_start + tlong/2 - tminus}
vincm incm 0 0.9
vstep_p inp_s incm pulse(0.25 -0.25 {tminus} 1n 1n {wminus} {tblock})
vstep_n inn_s incm pulse(-0.25 0.25 {tminus} 1n 1n {wminus} {tblock})
rinp inp_s vinp 50
rinn inn_s vinn 50

.control
* Each sample is read 5.5 ns before its hold ends, and the next sample also at
* the normal end of its hold, 190 ns before its long hold ends.
save outp outn gpa bpa cmc cmref nbias pbias vcasn vcasp foldp foldn vcmi vinp p1e
+ xsh.xota.tail xsh.xpa.input_gate xsh.xpa.flip_gate
set names = ( foldn gpa bpa cmc cmref nbias pbias vcasn vcasp foldp )
let electron_count = 0
if electron_code > 0
  let electron_count = floor(log10(electron_code)) + 1
end
let hole_count = 0
if hole_code > 0
  let hole_count = floor(log10(hole_code)) + 1
end
let blocks = electron_count + hole_count + 1
let tstop = (blocks + 1) * block_time
tran 0.5n $&tstop 0 2n
let vout = v(outp) - v(outn)

* held samples of the reference block and of every struck block
let held_struck = vector(blocks)
let held_next = vector(blocks)
let held_long = vector(blocks)
let held_after = vector(blocks)
let k = 0
while k < blocks
  let start = (k + 1) * block_time
  let value = 0
  let tread = start + cycle - 5.5e-9
  meas tran value find vout at=$&tread
  let held_struck[k] = value
  let tread = start + 2 * cycle - 5.5e-9
  meas tran value find vout at=$&tread
  let held_next[k] = value
  let tread = start + long_end - 5.5e-9
  meas tran value find vout at=$&tread
  let held_long[k] = value
  let tread = start + block_time - 5.5e-9
  meas tran value find vout at=$&tread
  let held_after[k] = value
  let k = k + 1
end

* struck node and polarity of each block, from the digits of the two codes
let nodes = 0 * vector(blocks)
let from_holes = 0 * vector(blocks)
let k = 1
while k < blocks
  let code = electron_code
  let place = k
  let length = electron_count
  if k > electron_count
    let code = hole_code
    let place = k - electron_count
    let length = hole_count
    let from_holes[k] = 1
  end
  let power = 10 ^ (length - place)
  let nodes[k] = floor(code / power) - 10 * floor(code / power / 10)
  let k = k + 1
end

* struck node, tail, vcmi and output common mode from each strike to its next sample
let node_low_v = 10
let node_high_v = -10
let tail_low_v = 10
let vcmi_low_v = 10
let cm_high_v = 0
let cm = (v(outp) + v(outn)) / 2
let k = 1
while k < blocks
  let tstart = (k + 1) * block_time + hold_start + 20e-9
  let tnext = (k + 1) * block_time + 2 * cycle - 5.5e-9
  let index = nodes[k] + 1
  set name = $names[$&index]
  if from_holes[k] = 1
    let high = -10
    meas tran high max v($name) from=$&tstart to=$&tnext
    if high > node_high_v
      let node_high_v = high
    end
  else
    let low = 10
    meas tran low min v($name) from=$&tstart to=$&tnext
    if low < node_low_v
      let node_low_v = low
    end
  end
  let low = 10
  meas tran low min v(xsh.xota.tail) from=$&tstart to=$&tnext
  if low < tail_low_v
    let tail_low_v = low
  end
  let low = 10
  meas tran low min v(vcmi) from=$&tstart to=$&tnext
  if low < vcmi_low_v
    let vcmi_low_v = low
  end
  let high = 0
  meas tran high max cm from=$&tstart to=$&tnext
  if high > cm_high_v
    let cm_high_v = high
  end
  let k = k + 1
end

* worst terminal voltages of the struck path's switches, and the time for
* which any of them exceeds the supply
set high_side = ( xsh.xpa.input_gate xsh.xpa.input_gate vinp xsh.xpa.flip_gate xsh.xpa.flip_gate outp p1e p1e vcmi )
set low_side = ( bpa vinp bpa bpa outp bpa gpa vcmi gpa )
let stress = vector(9)
let above = 0 * v(outp)
let n = 1
while n <= 9
  set high = $high_side[$&n]
  set low = $low_side[$&n]
  let difference = abs(v($high) - v($low))
  let stress[n - 1] = vecmax(difference)
  let above = above + (difference gt supply)
  let n = n + 1
end
let switch_max_v = vecmax(stress)
let above = above gt 0
let seconds = 0
meas tran seconds integ above
let above_supply_ns = 1e9 * seconds

* errors against the reference block and, for the next sample, against the
* same hold three times as long: the plates (electrons on nodes 1 and 2), the
* loop nets struck with electrons, and every net struck with holes
let plate_struck = 0
let plate_next = 0
let loop_struck = 0
let loop_next = 0
let hole_struck = 0
let hole_next = 0
let after_error_mv = 0
let plates = 0
let loops = 0
let k = 1
while k < blocks
  let struck_error = 1000 * abs(held_struck[k] - held_struck[0])
  let next_error = 1000 * abs(held_next[k] - held_next[0])
  let settling = 1000 * abs(held_next[k] - held_long[k])
  if settling > next_error
    let next_error = settling
  end
  let after_error = 1000 * abs(held_after[k] - held_after[0])
  if after_error > after_error_mv
    let after_error_mv = after_error
  end
  let node = nodes[k]
  let hole = from_holes[k]
  echo "strike block $&k: node $&node, holes $&hole, struck $&struck_error mV, next $&next_error mV, after $&after_error mV"
  let on_plate = 0
  if nodes[k] > 0
    if nodes[k] < 3
      let on_plate = 1
    end
  end
  if from_holes[k] = 1
    if struck_error > hole_struck
      let hole_struck = struck_error
    end
    if next_error > hole_next
      let hole_next = next_error
    end
  else
    if on_plate = 1
      let plates = plates + 1
      if struck_error > plate_struck
        let plate_struck = struck_error
      end
      if next_error > plate_next
        let plate_next = next_error
      end
    else
      let loops = loops + 1
      if struck_error > loop_struck
        let loop_struck = struck_error
      end
      if next_error > loop_next
        let loop_next = next_error
      end
    end
  end
  let k = k + 1
end

* figures
print vcmi_low_v tail_low_v cm_high_v switch_max_v above_supply_ns after_error_mv
if electron_count > 0
  print node_low_v
end
if hole_count > 0
  print node_high_v
end
if plates > 0
  let struck_error_mv = plate_struck
  let next_error_mv = plate_next
  print struck_error_mv next_error_mv
end
if loops > 0
  let loops_struck_error_mv = loop_struck
  let loops_next_error_mv = loop_next
  print loops_struck_error_mv loops_next_error_mv
end
if hole_count > 0
  let holes_struck_error_mv = hole_struck
  let holes_next_error_mv = hole_next
  print holes_struck_error_mv holes_next_error_mv
end
.endc
