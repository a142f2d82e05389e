# HAUSH

HAUSH is a radiation-hardened sample-and-hold front end for the 10-bit pipelined
ADC of a SKY130 detector-readout chip that sits beside the beam in a
proton-therapy room. It is a fully differential flip-around sample-and-hold
that samples a 2 V differential full scale at 5 MS/s from a 1.71 to 1.89 V
supply, between 0 and 85 C.

The hardening is dual path. Every sampling path and every OTA input transistor
is split into two sisters (A and B) that each carry half the capacitance and
share one tail. Charge from a strike on one floating node drives that sister's
NMOS gate down and cuts it off, while the other sister keeps the loop closed,
so the next track restores the struck node. Every switch that touches a
floating node is NMOS, so collected electrons always push a gate towards
cut-off. The common-mode loop is hardened too: its control node cmc is returned
to cmref in every track phase and clamped near 0.4 V, so a strike there is gone
by the next hold.

The chip is powered only during beam spills, so HAUSH wakes and trims its own
offset every time it leaves power-down. A SystemVerilog controller presets the
common-mode loop while the bias settles, then runs a five-bit binary search on
a current trim DAC in the OTA's folding nodes, using a preamp and StrongARM
latch that are powered only during calibration. Two check trials then
confirm that the comparator flips between the final code and the one above
it. Noise near a trim level can fail a check, so a failed check is decided
once more. If it fails again, the code steps across that level and one trial
of the level beyond must pass. Only a failure at a second level starts the
search again. A disputed level adds one or two clock periods to the wake-up. The
controller is kept in three full copies, each with its own flip-flops, clock
gate, vote of the three state words and next-state logic, and its outputs
are voted once more.
Short pulses on pd_req and trim_load are ignored.

## Block diagram

```
             ph1 ph1e ph2          clk   pd_req   trim_in/trim_load
              |                     |      |            |
          +---v-----------+      +--v------v------------v--+
          |  haush_drv    |<-----| haush_ctrl (SV)          |--> ready, cal
          +---+-----------+ cal, +--^----------------------+
              | switch      pd,     | comp         | trim[4:0], pd
              | phases      preset  |              v
 vinp ----+---v------------------+  |   +-------------+
          | haush_path pa, pb   |==>+-->| haush_ota    |----> outp --> MDAC
 vinn ----+ haush_path na, nb   |  top  | A/B sisters  |----> outn --> MDAC
          +---------------------+ plates+--^---^-------+  |
                                           |   | folding  +--> haush_preamp --> haush_latch --> comp
                                 +---------+-+ +-+--------+
                                 | haush_cmfb | | haush_trim|
                                 +------------+ +-----------+
                 haush_bias (beta multiplier, replica cmref, start-up, power-down) biases every block
```

| cell | contents |
|---|---|
| haush_path | one sister path: bootstrapped NMOS input switch, 0.5 pF MIM sampling capacitor, NMOS top-plate switch to vcmi, bootstrapped NMOS flip switch to the output |
| haush_ota | folded cascode with doubled LVT input pairs on one tail, a small cross-coupled pair on the folding nodes, diode clamps that catch a collapsing folding node, 1 pF across the outputs |
| haush_cmfb | switched-capacitor CMFB, output short in every ph1, cmc returned to cmref in every ph1 and clamped near 0.4 V, preset |
| haush_bias | beta multiplier with start-up and power-down; cmref from a half-scale replica of one OTA output branch |
| haush_trim | 5-bit steered current DAC into the folding nodes, levels at (code - 15.5) LSB |
| haush_preamp | resistively loaded NMOS pair, enabled during calibration |
| haush_latch | StrongARM latch with an SR output stage |
| haush_drv | phase gating and switch drivers |
| haush_ctrl | wake-up and calibration controller (rtl/haush_ctrl.sv) |

Leaf cells are xschem schematics in `xschem/`. `spice/haush_sh.spice` joins the
four paths, the OTA, the CMFB and the trim DAC, and `spice/haush.spice` is the
top of the IP. The OTA and the CMFB are drawn by Magic Tcl scripts in
`layout/`, and every bench simulates them as sign-off extracts them
(capacitance only). The other leaves carry estimated wire loads from
`spice/wires/`.

| view | state |
|---|---|
| schematic | every leaf, xschem |
| SPICE | haush_sh and haush, hand-written |
| layout | haush_ota (148 x 104 um) and haush_cmfb (33 x 31 um), Magic Tcl; zero DRC errors in KLayout's deck and Magic's full rules, LVS match; the other leaves are not drawn |
| extracted | haush_ota and haush_cmfb, in every bench of every configuration |
| model | haush_sh with its calibration path as a real-number SystemVerilog model (`model/haush_model.sv`) in Verilator, one sample a period, with parameters from block simulations at each corner |
| logic | haush_ctrl in SystemVerilog, three full copies each with its own voter, next-state logic and clock gate; a self-checking bench around the model in Verilator, a reset test in Icarus, and the kit's stock OpenROAD flow (sky130hd), routed and timed at its slow and fast corners |
| routed logic | the routed controller as the kit's standard cells in the standby bench: each cell type in the states that power-down holds, and the clock path to the three clock gates with its routed wire loads |

![OTA layout](doc/haush_ota_layout.png)
![CMFB layout](doc/haush_cmfb_layout.png)

## Results

Every figure below comes from one clean-clone run of `.ci/run` on commit
947baf9 (2026-12-21), which ran the whole sign-off of the three
configurations. The OTA and the CMFB are simulated as extracted from their
layouts (capacitance only), and the other leaves as schematics with estimated
wire loads. Model rows come from the real-number model, with parameters from
block simulations of the same corner. Logic rows come from the RTL and from
the routed controller, at one corner. Offset rows give the range over ten
fixed-seed mismatch samples at each corner. The noise row runs at 85 C at
every corner. Rows marked own are the project's own, beyond the
specification. `doc/datasheet.md` gives the same run with its curves.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| hold error | 0.5 mV | 0.005 mV | 0.21 mV | 0.008 mV | hold |
| next-sample error after 0.5 pC of electrons on a top or bottom plate | 1 mV | 0.005 mV | 0.21 mV | 0.008 mV | strike |
| next-sample error after 0.5 pC of electrons on a loop net or a folding node (own) | 1 mV | 0.015 mV | 0.77 mV | 0.013 mV | strike |
| next-sample error after 0.5 pC of holes on a loop net or a folding node (own) | 1 mV | 0.030 mV | 0.94 mV | 0.015 mV | strike |
| sample after the next one against the unstruck reference block (own) | 0.1 mV | below 0.0001 mV | 0.040 mV | below 0.0001 mV | strike |
| struck-sample error, plates (printed) | none | 47 mV | 41 mV | 56 mV | strike |
| struck-sample error, holes on a loop net (printed) | none | 11.6 mV | 63 mV | 0.68 mV | strike |
| offset after calibration | within 4 mV | 0.20 to 1.12 mV | -0.10 to 1.04 mV | 0.39 to 1.34 mV | offset |
| offset at mid-code (printed) | none | -2.8 to 2.7 mV | -2.7 to 2.7 mV | -2.9 to 2.7 mV | offset |
| offset with clk 30 ns early or late, two seeds (own) | within 4 mV | | 0.50 to 0.85 mV | | offset |
| output common mode at the end of hold, vcmo 0.85 V (printed) | none | | 0.836 to 0.865 V | | offset |
| whole-circuit error over a full-scale staircase | 1.95 mV | 0.53 mV | 4.56 mV (pending) | 0.43 mV | top |
| wake-up from power-down release | 4 us | 3.29 us | 3.29 us | 3.29 us | top |
| supply less the worst terminal voltage of the input, flip and top-plate switches (own) | 0 mV | 151 mV | 119 mV | 193 mV | top |
| input-referred noise at 85 C (estimate) | 250 uV rms | 151 uV | 149 uV | 157 uV | noise |
| supply power at 5 MS/s | 2.5 mW | 0.56 mW | | | power |
| power-down current, with the routed controller | 10 uA | 1.61 uA | 4.02 uA | 5.03 uA | standby |
| differential phase margin | 60 deg | 68.5 deg | 68.2 deg | 68.6 deg | stability |
| common-mode phase margin | 45 deg | 65.5 deg | 69.1 deg | 64.8 deg | stability |
| bias start-up with its real loads | 2 us | 0.40 us | 0.59 us | 0.27 us | startup |
| OTA gain at the swing ends, 0.35 and 1.35 V (own) | 72 dB | 75.1 dB | 72.1 dB | 73.8 dB | ota |
| OTA gain at the swing ends, ten seeds (own) | 62 dB | 68.7 dB worst | 67.0 dB worst | 67.9 dB worst | ota |
| model hold error against the transistors' | 0.2 mV | 0.004 mV | 0.086 mV | 0.008 mV | model |
| model residual 20 and 35 ns into the hold against the transistors', ratio (own) | 2 | 1.47 | 1.27 | 1.88 | model |
| model's own hold error (own) | 0.5 mV | 0.0013 mV | 0.28 mV | 0.00002 mV | model, model_blocks |
| model SFDR at 1 MHz with strikes (stretch) | 66 dB | 80.2 dB | 63.6 dB (pending) | 78.7 dB | model |
| strike charge at which the next sample errs by 1 LSB (stretch) | none | above 1 pC | above 1 pC | above 1 pC | model |
| model's held +-1 V against the transistors' (printed) | none | 0.64 mV | 1.71 mV | 0.59 mV | model |
| model's next-sample error at 0.1 and 0.7 pC against the transistors' (printed) | none | 0.000004 mV | 0.0004 mV | 0.000003 mV | model |
| controller bench failures, 3653 cases | 0 | 0 | | | logic |
| latest wake-up of the controller bench with the calibration's decision noise, 1001 offsets each released just after a clk edge (own) | 4 us | 3.74 us | | | logic |
| controller outputs unknown after reset | 0 | 0 | | | logic |
| routing, DRC and antenna violations of the controller | 0 | 0 | | | flow |
| worst setup and hold slack over the slow and fast corners | 0 ns | 97.7 and 0.18 ns | | | flow |
| flip-flops of the routed controller, all in three copies (own) | 57 | 57 | | | flow |
| least distance between two copies of one flip-flop (own) | 20 um | 48.3 um | | | flow |
| shortest delay of the routed pd_req filter at the fast corner (own) | 5 ns | 5.58 ns | | | flow |

The analog configurations judge the loops with one drawn cell extracted and
the other drawn cell beside it, extracted as well: the differential margin
with haush_ota.toml and the common-mode margin with haush_cmfb.toml, both in
the same run, give the same figures as the table. Both cells have zero DRC
errors and an LVS match, and each planted fault (a refresh switch of the CMFB
drawn on the wrong phase, a bias resistor drawn a decade short, the beta
multiplier's resistor drawn twice as long and a voter of the controller that
repeats one pair of words) was caught.

The benches also print figures that no row judges. The lowest folding node in
the hold bench is 0.45, 0.33 and 0.62 V at tt, ss_cold and ff_hot. The worst
terminal voltage of a path's input, flip and top-plate switches is 1.65, 1.59
and 1.70 V in the top bench, at least 119 mV below the supply. The transistors
inside the bootstrap circuits are not included, and some of them see more
than the supply around each phase edge. In the strike bench the same
voltage reaches 1.92, 1.86 and 1.99 V, where a bottom-plate strike drives
the off input switch, and any of those voltages exceeds the supply for 0.55,
0.77 and 0.41 ns in all over the whole strike run. The tail falls to about 4 mV while a sister
is struck. The struck sample's error passes 1 LSB below 0.01 pC in the model
at every corner, while the next sample's stays below 1 LSB up to 1 pC, the
end of the sweep.

The strike bench strikes one node per block of one transient. Each block
holds three samples (+0.5, -0.5 and +0.5 V), and the second is held three
times as long. Its output at the normal end of that hold is the next
sample, and at the end of the long hold it is the same hold made three
times as long, for the settling definition. After one warm-up block comes
the unstruck reference block, and each later block puts 0.5 pC on one node
20 ns into its first hold. A strike collects electrons on an n+ junction
and holes on a p+ one, so every net is struck with the polarity that its
junctions collect. Electrons go to a top plate, a bottom plate, cmc, cmref,
nbias, pbias, vcasn, vcasp and both folding nodes. Holes go to cmref,
nbias, pbias, vcasn and vcasp, which each carry a PMOS drain in the bias
cell, and to both folding nodes. The plates and cmc touch only NMOS
diffusions and get no holes. The third sample of every block must match
the reference within 0.1 mV (own row), so that each block starts as clean
as the reference did.

The standby row holds the routed controller as the kit's standard cells.
The flow writes a standby view of the routed design (`flow/standby.py`).
It simulates the routed Verilog in Icarus with the kit's cell models,
with pd_req high, and puts one cell of each type in each input state that
power-down holds into the bench, weighted by its instance count (210 cells
for 652 instances). The clock keeps toggling in power-down up to the three
clock gates, so the clock path from clk to the gates runs in transient with
the wire capacitance of each net from the flow's extraction. The bench
prints the analog part, the controller's cells, the clock path and the
instance count of each cell type beside the total. At ff_hot the 5.03 uA
are 3.15 uA for the analog IP, 0.06 uA for the controller's cells and
1.83 uA for its clock path. The kit's cell netlists
carry no junction areas, so their leakage is the channel's alone, about 60
times below the kit's Liberty at ff 100 C. At ss_cold the controller's cells
read 2.5 uA, nearly all of it from the sixteen delay cells of the pd_req
filter, against 0.8 nA for the same cells at ff_hot. Their long devices fall
in a model bin that fails ngspice's parameter check at ss and 0 C, which the
kit's set-up turns off, so that figure overstates the leakage. It is kept as
simulated.

The whole-circuit error at ss_cold is on the pending list. A full-scale step
slews the falling output with its sink alone, 12.5 uA at ss_cold, and its
folding node sits at its clamp for about 50 ns. On the rising side the
PMOS cascode carries the whole folding-source current, and the folding
source falls into triode within the 0.36 V that a 1.35 V output leaves at a
1.71 V supply. The stack recovers slowly once the slew ends, so the samples
at -1 and +1 V end about 4.6 mV short. With a 1.89 V supply the same step
settles. The 0.5 V step of the hold row settles.
Eight attempts are in the design failure notes (Design failures, section
OTA): five sizing changes, the best reaching 2.26 mV on the schematic, and
three changes of the output branch's structure. The best of those, a
recycling folded cascode, reached 1.67 mV on the schematic but lost the gain
at the swing ends, so none is kept. The same limit gives 2.42 mV at fs,
1.71 V and 0 C, one of the crossed corners below.

The top bench runs at ngspice's default tolerances. At tt, outside CI, a run
with reltol 1e-4 gave a whole-circuit error of 0.25 mV in place of 0.47 mV,
the held +1 V sample being 0.23 mV apart, so the top bench's figures carry
about 0.2 mV of numerical error.

### Crossed corners

`make crossings` runs the ota, startup, stability and top benches at nine
crossings of the specification's ranges, outside CI (`benches/crossings.toml`
adds the corners to the main configuration). Its run on commit f538643, with
the OTA and CMFB extracted and no mismatch samples, took 9 minutes on eight
cores and gave:

| crossing | process | supply | temperature | R and C | OTA gain at the ends | start-up | DM / CM margin | whole-circuit error |
|---|---|---|---|---|---|---|---|---|
| ss_hot | ss | 1.71 V | 85 C | high | 62.3 dB | 0.44 us | 71.6 / 67.9 deg | 0.85 mV |
| ss_cold_rclow | ss | 1.71 V | 0 C | low | 66.8 dB | 0.39 us | 65.0 / 70.0 deg | 0.80 mV |
| ff_cold | ff | 1.89 V | 0 C | low | 78.3 dB | 0.35 us | 65.9 / 64.1 deg | 0.24 mV |
| ff_hot_low | ff | 1.71 V | 85 C | low | 58.2 dB | 0.29 us | 68.0 / 65.2 deg | 0.56 mV |
| ff_hot_rchigh | ff | 1.89 V | 85 C | high | 80.8 dB | 0.42 us | 72.1 / 65.2 deg | 0.31 mV |
| sf_cold_low | sf | 1.71 V | 0 C | typical | 74.5 dB | 0.48 us | 64.0 / 65.4 deg | 0.22 mV |
| sf_hot_high | sf | 1.89 V | 85 C | typical | 77.3 dB | 0.36 us | 68.8 / 65.5 deg | 0.27 mV |
| fs_cold_low | fs | 1.71 V | 0 C | typical | 69.9 dB | 0.46 us | 69.0 / 68.6 deg | 2.42 mV |
| fs_hot_high | fs | 1.89 V | 85 C | typical | 74.5 dB | 0.32 us | 72.1 / 65.6 deg | 0.44 mV |

Two cases miss and stand on the pending list: the whole-circuit error at fs,
1.71 V and 0 C, and the OTA gain below its 72 dB row at the four 1.71 V
crossings other than sf, where the PMOS cascodes run out of headroom at
1.35 V. The input, flip and top-plate switches keep at least 123 mV below the
supply at every crossing.

## Using it

The IP expects the bench or the chip to supply three non-overlapping phases
at 5 MS/s: ph1 tracks for 95 ns, ph1e falls 3 ns before ph1 (bottom-plate
sampling) and ph2 holds for 95 ns, with 5 ns between them. clk rises in the
middle of ph1, within 30 ns either way, so the controller reads the latch that
fired when ph2 fell. vcmi is 0.8 V and vcmo 0.85 V. While cal is high the next
stage must keep its series switch open and park its sampling capacitors at
vcmo. The next stage must use bootstrapped series switches, because a plain
transmission gate barely conducts near 1.1 V at ss_cold. The benches load each
output with such a switch and 1 pF of MIM.

| port | direction | meaning |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.9 V, 2 V differential full scale |
| outp, outn | out | held output into the first MDAC |
| vcmi, vcmo | in | OTA input and output common-mode references |
| ph1, ph1e, ph2 | in | track, early track end, hold |
| clk | in | controller clock, rising in the middle of ph1 |
| pd_req | in | power-down request, asynchronous; pulses shorter than the controller's filter delay are ignored; must be high while the supply ramps; the controller starts only from its fall |
| trim_load, trim_in[4:0] | in | load a trim code in place of the search when seen on two clock edges; falling trim_load starts a new search |
| ready | out | trim done, samples valid |
| cal | out | calibration running |

## Building and testing

The project needs the SKY130 kit under `$PDK_ROOT`, the stock OpenROAD flow
under `$FLOW_HOME`, xschem, ngspice, Icarus Verilog, Verilator, Yosys,
OpenROAD, Magic, Netgen, KLayout, Python 3 and `signoff`, the project's
sign-off command. The Makefile installs the Python packages that the
measurements import (numpy, scipy and matplotlib). `signoff` is required:
only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything still failing is on the list in
`signoff/pending`.

The main job builds the netlists, the controller, the model and the two
layouts with their extraction, then runs the whole circuit from power-down
release at the typical corner:

    make top

The tests (the controller testbench, a Yosys synthesis of the controller that
must keep all three copies of every flip-flop, and the tests of the Python
that measures the model, reads the flow's reports, writes the controller's
standby view and writes the datasheet):

    make test

`make signoff` runs the whole sign-off of the three configurations in
`signoff/`: `haush.toml` (every row of the specification, kind models, with
the OTA and CMFB extracted) and `haush_ota.toml` and `haush_cmfb.toml` (kind
analog: DRC, LVS and the loop row of each drawn cell). CI runs them side by
side through `.ci/run`. `make flow` runs the kit's stock OpenROAD flow on
the controller under `build/flow` and writes the reports that the flow bench
reads and the standby view that the standby bench simulates. `make all`
includes it, and `make top` does not need it. In CI the flow starts first
and runs beside the tests and the sign-off, because it takes 6.5 minutes on
its own, against one minute for the tests and the other builds. It holds `build/flow.lock` until it ends, and the flow and standby
benches wait for that lock. `make datasheet RUN=build/signoff/haush` writes
`doc/datasheet.md` and its curves from a finished sign-off run.

The pd_req filter is a chain of sixteen of the kit's delay cells in the
routed controller, 5.6 ns at the fast corner, and a delay of that value in
the logic bench. The transistor benches run the controller through d_cosim
with the filter's delay at zero, because a delay that the logic schedules by
itself stops ngspice with a time reversal whenever ngspice steps back in
time.

On eight cores the clean-clone run of commit 947baf9 took 30.3 minutes and
220 CPU minutes, just over the 30 minutes that CI aims at, and stands on the
pending list. The run of d547275 took 40.0 minutes and 269 CPU minutes with
the same analog benches but for one noise point of the model bench, because
the speed of this machine varies from run to run. With the machine fully loaded each run goes about twice as slowly as
alone. In the run of 947baf9 the strike bench, with its seventeen blocks of
electrons and holes, ended 20.5 to 23.7 minutes after the start (about 14
minutes a corner alone), and its time-out is 45 minutes. The hold bench
ended after 6.5 to 8.0 minutes. The offset rows are 34 whole-circuit
transients, of which the clk skew runs at ss_cold ended last, 28 minutes in.
Sign-off started the model bench about 21 minutes in, and it ran 7.1
minutes a corner on three threads, so it set the end of the run, and the
faults took 2.0 minutes after every other check. The flow ran beside the
sign-off, which reached the flow and standby benches after it had ended, so
neither waited for it. The
offset bench keeps ngspice's truncation tolerance of 7, which ngspice
lowers to 1 when XSPICE devices (the controller's bridges) are present; its
settled offsets moved by under 20 uV with it. The top bench keeps 1: its
held +1 V sample moved by 0.28 mV with 7.
