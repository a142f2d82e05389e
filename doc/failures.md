# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures
come from ngspice runs on the schematic leaves, with the OTA and CMFB
extracted in the entries that say so.

## OTA

- Folding sources at L = 0.5 um sat in triode at 0.18 V and gave 62 dB. They are
  now 1 um long and wide, and the output branches run at about 20 uA.
- The plain folded cascode stopped near 72 dB at mid-swing, limited by the
  conductance of the folding nodes. A small cross-coupled LVT pair on foldp and
  foldn now cancels about 70% of that conductance.
- With the real bias the cross pair over-cancelled at tt and ss_cold. Its tail
  went from 7 uA to 4 uA.
- The folding nodes fell from about 1.55 V to 0.15 V at every step and took
  40 to 60 ns to come back. Diode clamps from vdd now catch them. The first
  clamps were LVT PMOS, which leaked enough at ff_hot to take the gain at the
  swing ends from 73.5 to 64 dB. Standard PMOS diodes 2/0.35 leave the gain
  alone and hold the folding nodes above 0.30 V at ss_cold.
- Under mismatch the gain at the swing ends fell to 59.8 dB at ff_hot (10
  seeds), against 73.5 dB nominal. The folding sources sit only about 60 mV
  above their saturation voltage at ff_hot, a 15 mV sigma of the folding-node
  level (from the bias mirrors) moves them toward triode, and any mismatch of
  the cross-coupled pair weakens its cancellation. The attempts below were
  judged on the OTA gain bench with 10 seeds at each corner and on the
  stability bench at ss_cold. The fourth is kept: the worst gain under
  mismatch is now 64.9 dB and the nominal gain 72.7 dB at ff_hot.

| attempt | change | worst gain under mismatch | cost |
|---|---|---|---|
| 1 | cross-coupled pair 4/2 in place of 1/1 | 60.7 dB | 3 degrees of differential margin at ss_cold, from its gate capacitance on the folding nodes |
| 2 | folding sources 183/1 in place of 122/1, bias replicas scaled | 62.4 to 63.6 dB | differential margin 49 to 52 degrees at ss_cold; a 0.8 pF compensation brought it to 63.7 degrees but the hold error at ss_cold rose to 0.37 mV |
| 3 | folding sources 152.5/1 with 0.7 pF compensation | 61.4 dB | nominal gain at the swing ends fell to 68.9 to 71.9 dB |
| 4 | vcasp and vcasn generators at three times the current built as three copies of the first-cut resistors and diodes, which lowers the folding nodes by 10 to 18 mV | 64.9 dB | none seen |

- At ss_cold the whole-circuit error is 4.5 to 5.1 mV against 1.95 mV, all of
  it at the -1 V and +1 V samples of the staircase. A full-scale step drives
  one folding node down to its clamp for about 50 ns, and meanwhile the
  falling output is pulled down only by its sink, 12.5 uA at ss_cold, so the
  step ends about 4.7 mV short after 90 ns. The hold row's 0.5 V step settles
  (0.22 mV). The attempts below were run on the top bench at ss_cold and none
  is kept, so the row stands pending.

| attempt | change | error at ss_cold | cost |
|---|---|---|---|
| 1 | NMOS follower clamps on the folding nodes, gate at vdd, in place of the PMOS diodes | 4.9 mV | none better |
| 2 | folding sources 152.5/1, which raises the branch current 2.5 times at ss_cold | not run | the gain at the swing ends fell to 52.6 to 58.0 dB, because the cascodes' higher Vsg lifts the folding nodes and pushes the sources into triode |
| 3 | slew boost: a PMOS on each folding node that turns on when the node collapses, mirrored into the sink of its own side, at 1:2 and at 1:8 | 3.9 and 2.8 mV | six more devices in the drawn OTA |
| 4 | compensation 0.5 pF and 0.75 pF in place of 1 pF | 2.8 and 3.4 mV | differential margin 56 and 63.7 degrees at ss_cold on the schematic |
| 5 | the 1:8 slew boost with 0.75 pF of compensation | 2.26 mV | differential margin 63.2 degrees on the schematic, six more devices |

Three changes of the output branch's structure were then built on the
schematic, each with its bias replica and generators resized to match, and
run on the top bench at ss_cold and at the crossing fs, 1.71 V, 0 C, on the
OTA gain bench at every corner and crossing, and on the stability, hold,
power, noise and start-up benches. None is kept, because each breaks a row
that today's OTA meets.

| attempt | change | error at ss_cold and at fs, 1.71 V, 0 C | what failed |
|---|---|---|---|
| 6 | output branches at about 60 uA (folding sources 174/1, PMOS cascodes 120/0.5), 60% of each sink on nbias, LVT NMOS cascodes regulated by a PMOS booster with 1 pF on its output | 3.57 mV, not run | gain at the swing ends 70.2 dB at tt, one seed at ss_cold latched, 47.3 dB worst seed at tt; with the whole 3x sink on cmc the common-mode margin went negative |
| 7 | recycling folded cascode: each sister split into a half on its own folding node and a half into a PMOS diode mirrored 3x into the other folding node, a fixed share from pbias, cross-coupled pair removed, 1.7 pF of compensation | 1.67 and 0.96 mV | gain at the swing ends 63.1 dB at ss_cold and 55.9 to 63.3 dB at the 1.71 V crossings, 58.7 dB worst seed at ss_cold, the stability transient stopped at ff_hot, and the output common mode had to be held about 50 mV low through the replica |
| 8 | zero-quiescent slew boost: each clamp's current copied 1:1, sunk 4x from the falling side below its NMOS cascode and pushed 6x into the rising output, with bleeds that turn it off after the step | 2.88 and 1.32 mV | the slow tail below remained; the gain at the 1.71 V crossings stayed at 57.3 to 67.9 dB, and folding sources 488/2 that lifted it to 70.5 dB cost 12 to 14 degrees of differential margin |

Each attempt shortened the slew, and each left a slow tail after it. A deck
run outside CI holds +-1 V steps of the hold configuration for 285 ns and
reads them against their own end. On such a step at ss_cold with today's OTA
(schematic leaves, bias and CMFB included), the folding node of the falling
side sits at its clamp from 2 to 50 ns into the hold. At 60 ns the output is
16 mV short, and the rest decays with a time constant of 25 to 30 ns up to
95 ns and 12 ns after that, although the differential loop crosses at 57 MHz
with 68 degrees. The output common mode climbs 86 mV during the slew, ends it
18 mV low and returns with the same slow time constant, and the differential
error stays near 0.38 times the common-mode error throughout. Holding every
bias line with an ideal source, or replacing the trim DAC by ideal currents,
changed the error at 95 ns by less than 0.2 mV, and so did an extra linear
common-mode conductance on the outputs. The same deck at ss and 0 C but with
a 1.89 V supply ends within 0.014 mV, and at 1.71 V the error falls from
3.1 mV to 1.9 and 1.0 mV when the step is cut to 0.9 and 0.8 V. The slow
tail is therefore the PMOS side of the output branch running out of room at
the top of the swing: during the slew the rising side's cascode carries the
whole folding-source current, its folding node rises to 1.59 V and the
folding source falls into triode, and the stack recovers slowly once the
current drops back. The vcasp and vcasn generators follow the supply, so at
1.89 V the PMOS cascode has 0.17 V more. Folding sources twice as wide
(244/1, with the pbias reference and the cmref replica scaled) gave 2.6 mV,
and moving vcasp 40 mV either way moved it by less than 0.3 mV, because the
source and the cascode share the same 0.36 V. An output stage that needs one
device's saturation voltage at each end, such as a common-source second
stage behind the folded cascode, is the structure to try next.

- Attempt 9, a two-stage OTA, is not kept yet. The folded cascode stays as the first
  stage, but its cascodes now drive internal nodes midp and midn near
  0.55 V, which move only about 20 mV at full scale, so the folding sources
  and cascodes stay saturated. A PMOS common-source device on each side,
  over an NMOS sink on cmc, drives the output and needs only its own
  saturation voltage at 0.35 and 1.35 V. cmc keeps the sense it had, so the
  switched-capacitor CMFB still closes a one-node loop at the outputs, and a
  local loop sets the middle nodes' common mode by sensing them with small
  replicas of the output devices and steering the folding sources' gate
  (pfold). Controlling the first stage from cmc instead would have made the
  CMFB loop positive through the inverting second stage. The first cut
  settled a +-1 V step at ss_cold to 0.11 mV at 94.5 ns in a deck outside CI
  (3.1 mV with the folded cascode), and its gain at the swing ends was above
  80 dB at every corner and 1.71 V crossing.
- Its noise was 417 uV against 250: with 1.5 pF of Miller capacitance and no
  load across the outputs, the output devices' noise above the 80 to 100 MHz
  crossing ran on to GHz. Trading Miller capacitance, nulling resistance and
  capacitance across the outputs on the schematic gave 268 uV with 58.5
  degrees at ff_hot (2.25 pF, 1 pF, 2.35 kOhm), 281 uV and 57.8 degrees with
  the output current 1.29 times higher, 49.6 degrees with 0.7 kOhm, 261 uV
  and 80.8 degrees with 0.5 pF across the outputs, and 232 uV with 57
  degrees (2.25 pF, 1 pF, 1.2 kOhm). Halving the output stage left 54
  degrees at ss_cold, because 1.2 kOhm fell below 1/gm of the output
  device. 2.9 pF, 1 pF and 1.2 kOhm give 219.6 uV and 65.7 degrees on the
  schematic.
- In the whole circuit the trim search did not converge at any corner
  (offsets of -406 and +68 mV at ss_cold). While the OTA runs open loop in
  calibration, the CMFB shorts the outputs in every track phase, and the
  Miller capacitors kick the middle nodes by about 0.4 V. Nothing restored
  them, since the first stage's time constant is microseconds, so the output
  stage drove its current into the output short, the outputs stayed 0.4 to
  0.64 V apart with their common mode near 1.0 V, the CMFB stored that, and
  each trial's output at the strobe repeated the previous decision. An LVT
  clamp between the middle nodes kept the cascodes saturated but did not
  help (983 mV). The OTA now has a track-phase input, ph1, which shorts midp
  to midn, the two Miller nulling nodes to each other, and the outputs to
  each other. The output short is LVT, because the outputs sit at 0.85 to
  1 V in track, where a standard NMOS barely conducts at 1.71 V and 0 C, and
  with the CMFB's short alone a trial started 30 mV from the last one.
  With these, the trim search ran straight through at every corner (wake-up
  3.295 us), and on the schematic the whole-circuit error was 0.070, 1.22,
  0.026 and 0.195 mV at tt, ss_cold, ff_hot and fs, 1.71 V, 0 C, with the
  gain at the swing ends at least 81 dB under mismatch, noise 214 to 231 uV,
  hold error 0.093 mV at ss_cold, and offsets within 0.9 mV. Drawn (164 x
  195 um, zero DRC errors, LVS match) and extracted, it gave 1.34 mV at
  ss_cold on the top bench and differential margins of 69.3, 77.9 and 64.4
  degrees.
- It is not kept because a strike on cmc upsets the output common mode for
  a whole block. Electrons on cmc at ss_cold cut the output sinks, which now
  carry the whole 137 uA class-A current of each output, and the outputs
  rise to about 1.47 V. In the next track cmc is returned to cmref, but the
  charge that it shares pulls cmref down by 13 to 23 mV, and at this current
  a few millivolts on cmc is tens of microamps that the CMFB's NMOS shorts to
  vcmo can't carry (their source sits at 0.85 V, so at ss_cold they barely
  conduct). The output common mode therefore stays 280 to 630 mV high through
  the track, the CMFB samples it, and it is still 225 to 420 mV high in the
  next hold and 120 to 270 mV high at the end of the sample after it. The
  strike bench's sample after next misses by 0.13 to 0.28 mV against 0.1 mV
  (the strike_after row), although the next samples meet 1 mV. PMOS halves
  on the CMFB's output shorts, or LVT shorts, left it at 0.30 mV in a deck
  outside CI. In normal operation the same weak shorts leave the output
  common mode at 0.93 to 0.95 V in track against vcmo at 0.85 V. The next
  step is to put most of each output sink on a fixed bias and only a share
  on cmc, with the cmref replica split the same way, so that cmc and cmref
  move the output current several times less. On the schematic, three
  quarters of each sink on nbias with a quarter on cmc, the cmref replica
  split the same way, and LVT output shorts 16/0.15 in the CMFB in place of
  the standard 4/0.15 ones brought the output common mode back within
  8 mV by the end of the next track, and the strike bench at ss_cold gave
  0.0007 mV after next (0.061, 0.069 and 0.063 mV next, for the plates,
  loop nets and holes) with a whole-circuit error of 1.15 mV. The split
  alone, or the LVT shorts alone, left 0.06 to 0.42 mV. This version is
  not drawn yet, the replica is tuned at ss_cold only (output common mode
  0.81 to 0.83 V at tt), and the OTA gain, hold, noise and start-up rows
  have not been run on it. The drawn candidate also
  simulates more slowly: its strike bench at ss_cold had used 22.6 minutes
  of CPU, against 14 for today's OTA, when it was stopped unfinished. The
  candidate's schematic, bias and layout are kept outside the repository.

## Trim DAC

- Binary ratios were off by up to 30%, because the kit's models are binned by
  finger width. Every unit is now built from 4 um fingers with nf of 2 or more.

## Bias

- The start-up kick node stayed high at ss_cold. Its pull-up is now 0.42/10 and
  its pull-down 4/0.5. A 0.42/20 device has no valid model at ss.
- A slow drift of the bias current in transient was an artefact of trapezoidal
  integration. The start-up and hold benches use gear integration.

- With its real loads (the OTA, trim DAC, CMFB and preamp) the bias took
  1.58 us to start at ss_cold, against 0.20 us with the estimated loads.
  vcasp starts at the supply after power-down, and only 2.4 uA pulled its
  2.5 pF down. The vcasn and vcasp generators now run at three times the
  current, with the diodes three times as wide in the same fingers and each
  resistor three copies of the first cut in parallel. A single resistor a
  third as long missed, because the resistor heads do not scale and the
  folding nodes moved by up to 15 mV. Start-up is now 1.10 us at ss_cold.
- 0.5 pC of holes on pbias 20 ns into the hold put 53.7 mV on the struck
  sample and 2.40 mV on the next one at tt (strike bench, OTA and CMFB
  extracted). Holes push pbias up and turn its cascoded diode off, so only the
  5.5 uA pull-down of the generator discharged the 2 pF decoupling and the
  folding sources' gates, and the diode's own time constant then took about
  70 ns more. At 22 uA, with every device four times as wide, the same
  strike gave 0.11 mV and 0.006 mV, but the whole-circuit run then failed the
  model's early-residual row at ff_hot (2.15 against 2), because the
  transistors' residual 20 ns into the hold grew from 2.9 to 4.0 mV while
  the model's stayed at 2.2 mV, and the OTA gain at the swing ends fell from
  73.3 to 72.1 dB at ss_cold. The generator now runs at 11 uA with every
  device twice as wide. The strike gives 11.5 mV and 0.029 mV at tt, the
  early ratio at ff_hot is 1.81 and the gain at ss_cold 72.5 dB (single
  corner runs outside CI).
- Holes on nbias at ss_cold moved the next sample by 0.95 mV against the
  1 mV row, because the 5 uA diode let the 2 pF line settle for about 30 ns
  per time constant. The nbias generator now runs at 10 uA with both devices
  twice as wide, and a strike bench run outside CI with only nbias struck
  gives 0.35 mV (0.82 mV before). The gain at the swing ends at ss_cold fell
  from 72.5 to 72.1 dB with it.
- cmref from its own mirror missed the balance point of cmc by +11 mV at
  ss_cold and -11 mV at ff_hot. It now comes from a half-scale replica of one
  output branch (folding source, its share of the tail, of the trim DAC and of
  the cross-pair tail, both cascodes and one OTA sink), which lands within
  1 mV of the balance at every corner. The first replica had no cross-pair
  share and sat 3 to 6 mV high.

## Sample-and-hold core

- With the next stage parked, the differential loop had only 19 degrees at tt,
  and the hold noise was 322 uV rms against 250. A 1 pF MIM across the OTA
  outputs, split into two antiparallel halves, brought the light-load margin
  to 61 degrees at ss_cold and the noise to 160 uV rms.
- After that change the next stage's capacitor ended 0.63 mV short at tt. The
  output common mode drifted by 25 mV through the hold, because output steps
  kick the OTA bias lines and the bias diodes take about 30 ns to pull them
  back, and the two transmission gates of the load, one near 1.1 V and one
  near 0.6 V, turn that drift into a differential error. 2 pF of decoupling on
  each bias line and a CMFB control that drives the whole NMOS sink brought the
  error to 0.10 mV.
- At ss_cold the whole-circuit error was 27.6 mV at full scale. The output
  common mode sat 25 mV below vcmo because cmref did not follow the balance
  point of the CMFB control, and the low output reached only 0.33 V. The
  replica cmref fixed the common mode (see Bias).
- At ss_cold the next stage's capacitor ended 2.3 mV short at the end of the
  hold, because its transmission gate barely conducts near 1.1 V. The bench
  load now stands for the first MDAC with a bootstrapped NMOS series switch,
  and the hold error at ss_cold is 0.22 mV.
- 0.5 pC on cmc pulled it to -0.6 V, the sinks turned off and the output
  common mode climbed to 1.5 to 1.8 V for several cycles, because the
  refresh capacitors give back only part of the lost charge each cycle. cmc
  is now returned to cmref in every ph1, and an LVT clamp from vdd with its
  gate on vcmo catches it near 0.4 V, so cmref has little charge to give back.
  With a 2 um clamp the next sample after a strike on cmc was still 0.94 mV
  off at ss_cold, close to the 1 mV row. A 4 um clamp brought it to 0.82 mV.
- With the replica cmref the differential margin at ss_cold fell from 61 to
  54 degrees. The stability bench left the boosted gate of each flip switch
  floating at DC, where it settled near vdd, and with the output common mode
  now 25 mV higher the flip switches barely conducted. The bench now holds
  those gates at their end-of-hold overdrive from the transient, as it does
  the top plates, and the margin is 67.7 degrees at ss_cold with the OTA and
  CMFB extracted.

## Sampling path and drivers

- The bootstrap capacitor's bottom plate dipped to -0.25 V at turn-on, putting
  2.03 V across the pull-up PMOS, because it floated while the gate charged. A
  4 um reset device now holds it, and the drivers delay the falling edges of
  p1_b and p2_b so the reset holds through the boost.
- The middle node of the gate-discharge stack floated low while the switch was
  on and put 2.07 V across the protect device. A 1 um PMOS now holds it at vdd.
- At turn-off the switch gate lagged the falling bootstrap capacitor, and the
  flip bootstrap drew about 90 mV from vout. The tracking device is now
  0.5/0.3 and the pass PMOS 6 um wide.
- The boosted gates of the flip and input switches reached 1.73 V and 1.711 V
  above their channels at ss_cold (top bench), against a 1.71 V supply. The
  steady boost is 1.59 V. At turn-off the pull-up of the pass PMOS gate turned
  on as p2 fell, while the hold device, whose gate was still boosted, tied that
  gate to the capacitor's bottom plate, so the pull-up drove about 0.2 V into
  the floating capacitor before the reset caught its bottom plate. The
  pull-ups are now 1/1 in place of 1/0.15, and the worst terminal voltage is
  1.59 V at ss_cold. A weak pull-up only delays the pass device's turn-off,
  and the gate then falls with the capacitor.

## Calibration comparator

- The preamp gain was 8.0 at ff_hot. Its loads are now 200 um long and its pair
  8/0.4, which gives 11.8.
- The latch repeated its previous decision for 1 mV at ff_hot, because the NAND
  latch loaded the StrongARM outputs differently in each state. Matched NAND
  buffers now sit in between.
- With en low the strobe buffer and output latch leaked 0.2 uA at ff_hot.
  HVT PMOS brought it to 0.5 nA.
- A node between stacked PMOS in the output latch was left at 2.165 V, above
  the supply, by gate coupling. The latch now has no series PMOS.
- A NAND gating the strobe with en left its inner node at -0.27 V for up to
  1 us after en fell. The gate was removed, because strobe is already low
  whenever en is low.

## Model

- Verilator reserves `before`, `step`, `size` and `table`, reads a comment
  that begins with its own name as a pragma, pads a ternary of string
  literals, and `$sscanf` returns -1 on a line that ends early. The model
  renames those variables, splits its parameter lines by hand and keeps the
  strings in a variable.
- ngspice's `meas` keeps seven digits, which rounded the next-sample errors
  of a few uV after a strike. The model bench reads the transistor values from
  the waveform files at full precision.
- The first step block drove the OTA through ideal bottom-plate switches, so
  the flip shared no charge. Real switches replaced them, and the holds of the
  block run twice as long because the 1 V step did not settle within one hold
  at ss_cold.
- With slewing, a dead time and one pole, the model's hold error at ss_cold
  was 0.003 mV against the transistors' 0.198 mV, an agreement of 0.195 mV
  that passed by 5 uV. The transistors settle through a slow tail of about
  11 ns after the folding node comes back from its clamp, which one 2.7 ns
  pole can't follow. Anchoring the dead time at the block's residual at the
  read time gave 0.54 mV (agreement 0.35 mV), because the block with ideal
  switches settled more slowly at the end than the transistors. The dead
  time's anchor at the last 1 mV crossing was chosen after trying 10 uV and
  0.1 mV, with the results at two corners in view.
- The residual ratio near 20 and 35 ns into the hold was 3.69 at tt and 4.55
  at ff_hot against 2. At the fall of ph1 the input switches' boosted gates
  drop onto the floating bottom plates, the top plates fall by about 150 mV,
  the released OTA moves about 59 mV in the 5 ns gap before ph2, and the
  68 degree loop then overshoots. A model that starts at ph2 with one pole
  misses both. Three attempts followed, all with parameters from the step
  block only:
  1. A hard slew limit with a second pole, a head start and a slow tail,
     fitted to the ideal-switch block. It followed the corner from slewing to
     linear settling poorly (132 mV against 92 mV at 18 ns at tt). Not kept.
  2. A tanh slew limit on the ideal-switch block. That block has no kick at
     the fall of ph1, so the head start of the 0.25 V step went to its bound.
     The fit by finite differences also took 400 s of CPU at ff_hot, and now
     uses one batched Jacobian (3 to 12 s). Not kept.
  3. The tanh loop with a second pole, a head start and a slow tail,
     interpolated in the step size and fitted to a step block that runs the
     four real sister paths. Kept: the ratio is 1.46, 1.27 and 1.67 at tt,
     ss_cold and ff_hot, and the agreement 0.0055, 0.086 and 0.0102 mV.
  Some of the fitted values are effective rather than physical. The head
  start of the 1 V step (6 to 15 ns) is longer than the 5 ns gap, it sits at
  its 15 ns bound at ss_cold, and the large-signal f_u at ss_cold (23 MHz)
  is far below the small-signal one (72 MHz).
- The model's SFDR at ss_cold is 63.8 dB against the 66 dB stretch row (60.7
  dB before the third attempt above). It comes from the full-scale holds,
  whose transistor error at ss_cold is itself on the pending list.

## Controller

- In the transistor benches the controller came up with unknown state when
  pd_req was high from time zero, because d_cosim delivered no edge to the
  asynchronous reset. The benches now raise pd_req from 0 V with the supply.
- A generic Yosys synthesis kept 18 flip-flops of 46, because it merges cells
  with identical inputs whatever the keep on their wires. Each copy now sits
  in its own module marked keep_hierarchy, and `make test` counts 54.
- read_slang flattens while reading unless it is given --keep-hierarchy, and
  rejects the simulated pd_req delay, which now sits under `ifdef SYNTHESIS`.
- With a 10 ns simulated pd_req delay, d_cosim stopped 3 of 10 offset runs with
  a time reversal in Icarus, because the delay scheduled an event of its own.
  The simulated delay is 0 in the transistor benches and 10 ns in the
  controller testbench.
- With one check trial after the search, an extra clock edge just before the
  last search trial handed that trial the previous decision. At an offset of
  5.7 LSB with an extra edge after the fourth decision, the search ended at
  code 20 in place of 21 and the check passed. Two check trials now try the
  final code (comp must be high) and the code above (comp must be low), which
  adds a cycle: wake-up at tt went from 2.90 to 3.30 us.
- `make test` now counts 57 flip-flops: three copies of the 17-bit state word
  and of the two first synchroniser stages, which stay private to each copy.
- Noise on the comparator's decisions failed a check trial in a few wake-ups
  in every hundred. Most of it is the OTA's own input noise integrated over
  the 95 ns of each calibration hold, 27.5 uV referred to the held output at
  tt (0.023 of the trim LSB), against 6.6 uV for the preamp. Any failed check
  reran the whole search from mid-code, seven clock periods, so the first
  settled sample came at 4.5 to 4.7 us, and a second failure at the same
  offset left the controller not ready for longer. The transistor benches are
  noiseless, and the logic bench gave the model the preamp's noise alone and
  allowed one rerun, so none of them saw it. The model now adds the OTA's
  noise from the 1 MHz density of the hold configuration, and the logic bench
  wakes at 1001 offsets spread over the trim range, each released just after
  a clk edge, with every wake-up held to 4 us. 25 of those failed on that
  controller. A failed check is now decided once more. A pass leaves the code
  as it was, while a second failure steps the code across that level and one
  trial of the level beyond must pass, else the search runs again. A disputed
  level costs one or two clock periods, and the latest first settled sample
  in the logic bench is now at 3.74 us. The 27.5 uV are taken at 27 C. Runs
  outside CI with three times that noise, on seeds 1 to 3, also met 4 us at
  every wake-up.

## Controller flow

- ORFS synthesis through slang stopped on an instance named `cell`, a
  SystemVerilog keyword. The delay cells are now `delay_cell`.
- OpenDB regions did not hold in global placement: one copy's cells spread
  over 100 um and two copies of one bit touched. A hook after global
  placement squeezes each copy into its own strip with 20 um gaps, and
  detailed placement legalises it. The least distance between copies of one
  bit is now 48.3 um.
- The 0.5 ns clock uncertainty applied to hold as well and brought 127 hold
  buffers. It now applies to setup only, with 0.05 ns for hold and a hold
  slack margin of 0.1 ns, and no hold buffer is needed.
- `set_dont_touch` on the filter chain also kept `global_connect` from tying
  the delay cells' VPWR and VGND. A hook after the power grid lifts the
  dont_touch for the connection and sets it again.
- The stock clkbuf_16 tree ahead of the three clock gates runs on in
  power-down and came to about 13 uW in OpenSTA at the ff 100 C corner and
  5 MHz. The tree is now built from clkbuf_2 (about 2.6 uW). Its first run
  left 37 shorts from congestion in one copy's strip, and a placement density
  of 0.30 routes clean.
- The routed controller as the kit's standard cells (6368 transistors) was
  put into the standby bench and ran past sign-off's 30-minute limit at
  ff_hot. ngspice's parse time grows with the square of the transistor count
  here, because each kit transistor brings its own bins of model cards (5 s
  for 400 transistors, 76 s for 1600), and with `ngbehavior=hs` the 3 us
  transient still ran at about 100 ns every 1.5 minutes. The change was taken
  back, and the controller's standby current stands on the pending list with
  OpenSTA's estimate.
- Taking each cell type's worst input state would have put every state of
  every type used into the standby deck: 969 cells with 11,256 transistors,
  beyond what the deck can parse in a sign-off run (a test deck of 960
  standard-cell transistors took 25 s to parse at ff_hot, and 1,920 took
  about 95 s). The deck now holds one cell for each type and state that
  power-down holds, found in Icarus from the routed Verilog: 170 cells with
  1,551 transistors, plus the 19 cells of the clock path. That run took
  about 400 s of CPU at ff_hot. ngspice's own timing of the controller's part
  at ss_cold gave 8 s for loading and expanding the netlist and the rest for
  the transient.

## Layout

- OTA: guard rings were drawn but not tied to the supply lines, so LVS saw the
  substrate and wells floating. A via1 at every strip along each ring ties them.
- OTA: dummies with their gate on vss and their strips on tail or foldp counted
  as extra devices. Each dummy gate is now bridged to its own strip.
- OTA: the inpb and inna labels sat past the ends of their gate lines. They are
  now placed where every gate line runs.
- OTA and CMFB: a MIM needs 1.34 um to unrelated met3 and 1.2 um from met3 to
  its bottom plate (capm.11, capm.2b_a, m3.3cd). Plates and landings were
  moved apart.
- OTA: 0.42 um via pads on 0.4 um wires left 0.01 um steps. The pads are now
  the wire width.
- OTA: the first cut cost about 10 degrees of differential margin at ss_cold.
  Sinks drawn as two 5 um fingers cost about 5 degrees, wiring about 2 and a
  tail of 8 x 14 um about 1.5. Sinks and tail now keep the schematic's
  fingers, and the layout costs 2 to 3 degrees.
- CMFB: labels placed on via pads moved to the via layers. Each port track now
  runs past its last via and is labelled on plain met2.

## Sign-off run time

- A clean-clone run of the whole CI on commit fa64aa0 took 38.9 minutes on
  eight cores and 250 CPU minutes; the same design had taken 31.4 minutes in
  a run of an earlier session. Sign-off starts its runs
  in the order of the rows, the specification's first, so the nine strike
  runs on the loop nets (about 7 minutes each) started 21 minutes in and set
  the end. Two things cost most of the time. ngspice lowers the truncation
  tolerance trtol from 7 to 1 whenever an XSPICE device is in the circuit,
  and the offset bench has the controller's bridges, so each of its 34 runs
  took about 3.2 minutes. The strike bench warmed up four cycles before each
  of its five transients. The offset bench now sets xtrtol to keep 7 (the
  settled offsets moved by under 20 uV), and the strike bench warms up two
  cycles (at ss_cold the figures moved by under 2 uV, for the plates and for
  cmc and cmref).
- Moving the project's own rows into a file included before the locked
  limits did not change the order: sign-off still ran them last. That change
  was taken back.
- KLU in place of Sparse 1.3 left the hold bench's time unchanged: the
  transistor models, not the matrix, take the time.
- With trtol 7 in the top bench, the held +1 V sample at tt moved by 0.28 mV
  and the whole-circuit error from 0.47 to 0.30 mV. A run with reltol 1e-4
  gave 0.25 mV. The top bench keeps trtol 1 and ngspice's default reltol, so
  its figures carry about 0.2 mV of numerical error, pessimistic at tt.
- The first clean-clone run with the model, the logic bench and the flow
  (commit f854834) took 35.1 minutes and 237 CPU minutes. The model bench
  takes about 10 CPU minutes a corner, the short model bench and its fault
  rerun 2.5 each, and the flow 11. Sign-off starts the project's own rows
  last, so the nine runs of strikes on the loop nets began between 18 and
  25 minutes in, and the last two waited for the flow's slot. The faults
  then took 3.7 minutes. Building the flow in `make all` ahead of sign-off
  had cost 6.5 minutes more, so the flow bench now runs the flow in its own
  folder beside the other benches. The run time stands on the pending list.
- The strike bench ran one unstruck transient and two struck ones (normal and
  long holds) for each pair of nodes, and the loop nets took three such runs
  a corner, 28 us of simulated time a corner in all. The loop-net runs were
  own rows, so they started last. The bench now strikes the plates and the
  six loop nets in successive blocks of one transient, behind an unstruck
  reference block, with a second transient of long holds for the settling
  definition: 17.7 us a corner, about 13 CPU minutes, and it starts among the
  specification's rows. The figures moved by under 0.02 mV at tt and ss_cold.
- The hold bench ran four transients for its two warm-ups and two hold
  lengths. Its input repeats every four cycles, so one transient of twelve
  cycles per hold length now gives both warm-ups (7.1 us a corner in place
  of 11.8 us). The figure at tt moved from 0.0056 to 0.0061 mV, within the
  1 uV to which ngspice's variable substitution rounds a held value.
- A first version kept the short run's held values across runs by naming
  the earlier plot (`$short_plot.held`). ngspice reads the dot as part of the
  variable's name, so the bench gave no figure. The long holds now run
  first and keep their values in a list variable.
- A step limit of 4 ns in the offset bench cut a run at ss_cold from 85 to
  69 s and moved the offsets by under 1 uV. 8 and 20 ns were slower than
  2 ns, and in the hold and strike benches, which run gear with a tight
  reltol, 4 ns saved only 4% and 6%, so they keep 2 ns.
- Reading the untrimmed offset two cycles earlier, to shorten the offset
  transient, moved it by 0.6 mV at ss_cold: the output has not settled then
  after trim_load. The transient keeps its 5 us.
- Running the flow in `make all` ahead of sign-off would cost 5.5 minutes:
  the flow takes 6.5 minutes even with six threads, because detailed routing
  keeps under two threads busy, while the tests and the other builds take
  about one minute. CI now starts the flow first and runs it beside the
  tests and the sign-off. The flow holds `build/flow.lock` until it ends,
  and the flow and standby benches wait for that lock before they read what
  it routed.
- The first standby bench with the controller took about 400 s of CPU a
  corner, most of it in the transient, because each of its 3 us carries the
  1,900 transistors of the controller's view. Averaging over five periods
  of the phases from 0.4 us, in place of ten from 1 us, gave the same
  currents within 0.3% at ff_hot, and the bench now averages over three
  periods from 0.3 us.
- The first clean-clone run with all of the above (commit 19c9d4a) took
  31.9 minutes and 214 CPU minutes. The specification's rows keep every
  core busy until the model bench, which starts 19.4 minutes in and runs
  7 minutes on three threads a corner. The faults then took 4.2 minutes,
  because sign-off gives each of the three faults a third of the run's jobs
  (two of eight), so the short model bench reran its three corners in two
  rounds. The models configuration now runs with nine jobs, three for each
  fault, the tests run beside the sign-off, and the strike bench's long
  holds leave out the reference block, which nothing reads there. The
  clean-clone run of commit 2f48ed2 took 26.4 minutes and 193 CPU minutes,
  with the faults at 1.7 minutes.
- With the hole strikes in a bench of their own (commit f05e680), the
  clean-clone run took 39.9 minutes. Only own rows read that bench, so
  sign-off started it 23 minutes in, after the offset, top and model runs,
  and it set the end. The holes moved into the strike bench, which the
  specification's rows read and which therefore starts at once. The next run
  (fa18cd7) stopped the strike bench's ss_cold run at the 30-minute time-out,
  because its seventeen blocks take 28 to 33 minutes a corner with the
  machine fully loaded. The bench now has a 45-minute time-out, and the run
  of b30c249 took 36.7 minutes, which stands on the pending list.
- In that run the strike bench's second transient, which held every sample
  three times as long for the settling definition, was 13.7 of the 24.5 us
  simulated a corner. Each block now holds its next sample three times as
  long in the one transient, and reads it at the normal end of that hold as
  well as at its own end, because nothing before the normal end knows that
  the hold will go on. A corner simulates 14.2 us (825 and 854 s of CPU at
  ff_hot and ss_cold, with the machine lightly loaded). The struck and next
  samples moved by under 0.05 mV, except holes on pbias at ss_cold, whose
  next sample went from 0.90 to 0.94 mV. The settling definition now
  compares the next sample with its own hold made longer, where the second
  transient had held the struck sample longer as well, and every block now
  carries a long hold, so the loops enter each strike from a slightly
  different state. The sample after next follows the long hold, so it has
  190 ns more to recover (0.040 against 0.057 mV at ss_cold).
- The clean-clone run of d547275, with that strike bench, still took 40.0
  minutes (36.7 for b30c249). With every core busy each run goes about twice
  as slowly as alone, on these eight cores, so the strike runs took 28 to 32
  minutes, and the hold and offset runs took 30 to 45% longer than in the
  run of b30c249 although neither changed. Sign-off started the model bench
  26 minutes in, it ended at 36.5 minutes, and the faults took 2.8 more. The
  run time stays on the pending list, and the benches' work as a whole must
  shrink by about a quarter to meet it.
