HAUSH strike recovery, 0.5 pC of electrons on floating nodes and loop nets in successive holds
.include include/references.spice
.include include/phases.spice
.include include/load_phases.spice
.include include/mdac_load.spice
.include include/core.spice
.include include/joined.spice
.include ../spice/haush_sh.spice
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

* After three warm-up cycles the run goes in blocks of three samples: +0.5 V
* (struck), -0.5 V (next) and +0.5 V (after next). The first block is the
* unstruck reference (reference=1), and each later block strikes one node
* 20 ns into the hold of its first sample. Each digit of struck names a node,
* in block order: 1 a top plate (sister gate), 2 a bottom plate, 3 cmc,
* 4 cmref, 5 nbias, 6 pbias, 7 vcasn, 8 vcasp. The preset ends 400 ns in,
* inside the warm-up.
.param struck=12345678 qstrike=0.5p charge_time=195p warm=3 reference=1
.param digits={floor(log10(struck)) + 1}
.func digit(i) {floor(struck / pwr(10, digits - 1 - i)) - 10 * floor(struck / pwr(10, digits - i))}
.func present(node) {(digit(0) == node) + (digit(1) == node) + (digit(2) == node) + (digit(3) == node)
+ + (digit(4) == node) + (digit(5) == node) + (digit(6) == node) + (digit(7) == node)}
.func block(node) {1 + (digit(1) == node) + 2 * (digit(2) == node) + 3 * (digit(3) == node)
+ + 4 * (digit(4) == node) + 5 * (digit(5) == node) + 6 * (digit(6) == node) + 7 * (digit(7) == node)}
.func tstrike(node) {(warm + 3 * (block(node) - 1 + reference)) * tcyc + thold_start + 20n}
.func current(node) {present(node) * qstrike / charge_time}
* the digits again, for the measurements
.csparam code={struck}
istrike_1 gpa 0 exp(0 {current(1)} {tstrike(1)} 5p {tstrike(1)} 200p)
istrike_2 bpa 0 exp(0 {current(2)} {tstrike(2)} 5p {tstrike(2)} 200p)
istrike_3 cmc 0 exp(0 {current(3)} {tstrike(3)} 5p {tstrike(3)} 200p)
istrike_4 cmref 0 exp(0 {current(4)} {tstrike(4)} 5p {tstrike(4)} 200p)
istrike_5 nbias 0 exp(0 {current(5)} {tstrike(5)} 5p {tstrike(5)} 200p)
istrike_6 pbias 0 exp(0 {current(6)} {tstrike(6)} 5p {tstrike(6)} 200p)
istrike_7 vcasn 0 exp(0 {current(7)} {tstrike(7)} 5p {tstrike(7)} 200p)
istrike_8 vcasp 0 exp(0 {current(8)} {tstrike(8)} 5p {tstrike(8)} 200p)

* input +0.5 V differential, -0.5 V in every sample whose cycle is one past a
* multiple of three, changed in the middle of the hold before it
vincm incm 0 0.9
vstep_p inp_s incm pulse(0.25 -0.25 {thold_start+thold/2} 1n 1n {tcyc-1n} {3*tcyc})
vstep_n inn_s incm pulse(-0.25 0.25 {thold_start+thold/2} 1n 1n {tcyc-1n} {3*tcyc})
rinp inp_s vinp 50
rinn inn_s vinn 50

.control
* One run with every hold three times as long and no reference block, then one
* with normal holds. Each sample ends 5.5 ns before its cycle does. The long
* holds' next samples outlive their run as a list, because let writes into the
* run's plot.
save outp outn gpa bpa cmc vcmi vinp p1e xsh.xota.tail xsh.xpa.input_gate xsh.xpa.flip_gate
let warm = 3
let blocks = floor(log10(code)) + 2
set long = ( )
foreach stretch 3 1
  let hold_time = 95e-9 * $stretch
  let reference = 0
  if $stretch = 1
    let reference = 1
  end
  alterparam thold=$&hold_time
  alterparam reference=$&reference
  reset
  let cycle = 105e-9 + hold_time
  let samples = 3 * (blocks - 1 + reference)
  let tstop = (warm + samples) * cycle
  tran 0.5n $&tstop 0 2n
  let vout = v(outp) - v(outn)

  * held samples of every block, the reference first where there is one
  let held = vector(samples)
  let n = 0
  while n < samples
    let tend = (warm + n + 1) * cycle - 5.5e-9
    let value = 0
    meas tran value find vout at=$&tend
    let held[n] = value
    let n = n + 1
  end
  if $stretch = 3
    let k = 0
    while k < blocks - 1
      let value = held[3 * k + 1]
      set long = ( $long "$&value" )
      let k = k + 1
    end
  end
end

* struck nodes in block order, from the digits of struck
let nodes = vector(blocks)
let nodes[0] = 0
let k = 1
while k < blocks
  let power = 10 ^ (blocks - 1 - k)
  let nodes[k] = floor(code / power) - 10 * floor(code / power / 10)
  let k = k + 1
end

* struck node, tail, vcmi and output common mode from each strike to its next sample
let node_low_v = 10
let tail_low_v = 10
let vcmi_low_v = 10
let cm_high_v = 0
let cm = (v(outp) + v(outn)) / 2
let k = 1
while k < blocks
  let tstart = (warm + 3 * k) * cycle + 125e-9
  let tnext = (warm + 3 * k + 2) * cycle - 5.5e-9
  let low = 10
  if nodes[k] = 1
    meas tran low min v(gpa) from=$&tstart to=$&tnext
  end
  if nodes[k] = 2
    meas tran low min v(bpa) from=$&tstart to=$&tnext
  end
  if nodes[k] = 3
    meas tran low min v(cmc) from=$&tstart to=$&tnext
  end
  if low < node_low_v
    let node_low_v = low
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
let switch_max_v = vecmax(stress)

* errors against the reference block and, for the next sample, against the
* holds three times as long, for the plates (nodes 1 and 2) and the loop nets
let plate_struck = 0
let plate_next = 0
let loop_struck = 0
let loop_next = 0
let after_error_mv = 0
let plates = 0
let k = 1
while k < blocks
  let first = 3 * k
  let struck_error = 1000 * abs(held[first] - held[0])
  let next_error = 1000 * abs(held[first + 1] - held[1])
  let index = k
  let settling = 1000 * abs(held[first + 1] - $long[$&index])
  if settling > next_error
    let next_error = settling
  end
  let after_error = 1000 * abs(held[first + 2] - held[2])
  if after_error > after_error_mv
    let after_error_mv = after_error
  end
  if nodes[k] < 3
    let plates = plates + 1
    if struck_error > plate_struck
      let plate_struck = struck_error
    end
    if next_error > plate_next
      let plate_next = next_error
    end
  else
    if struck_error > loop_struck
      let loop_struck = struck_error
    end
    if next_error > loop_next
      let loop_next = next_error
    end
  end
  let k = k + 1
end

* figures
print node_low_v vcmi_low_v tail_low_v cm_high_v switch_max_v after_error_mv
if plates > 0
  let struck_error_mv = plate_struck
  let next_error_mv = plate_next
  print struck_error_mv next_error_mv
end
if plates < blocks - 1
  let loops_struck_error_mv = loop_struck
  let loops_next_error_mv = loop_next
  print loops_struck_error_mv loops_next_error_mv
end
.endc
.end
