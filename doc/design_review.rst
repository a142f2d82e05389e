Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below gives the failing case, its
severity, the fix and the test or run that now covers it. A second reading of
the plan added the cases H1 to H5, and the first circuits added D1 to D5. A
review of the first circuit's netlists and waveforms added V1 to V8, and runs
at crossed corners added X1 to X3. A review of the drawn core added V9 and
X4, and a review of the plan for the model, the logic's implementation and
the datasheet added W1 to W5, with W6 and W7 run against the landed
controller.
A review of the plan to draw the sampling path and the bias added L1 to L5,
of which L4, the run time, is covered here and the others are not yet.
Where a case is not covered yet, the table says so and gives the reason.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The hold-state operating point behind ``.noise`` and the loop-gain
       ``.ac`` is set by leakage on the floating top plates and the CMFB
       node, so noise and margins could describe a saturated OTA.
     - The noise and stability benches close those nets at DC through 1 GH
       from noiseless sources that follow the outputs around their
       end-of-hold values from a transient, and the noise bench gives no
       figure unless the operating point lies within 5 mV of that transient.
       Plain 1 Tohm ties were tried first and lost to junction leakage.
     - noise, stability. The bootstrap gate of each flip switch sits inside
       haush_path and can't be reached from a bench, see D2.
   * - R2
     - high
     - The CMFB sense capacitors lose their charge in power-down, and two-sample
       benches start from an arbitrary charge.
     - The controller asserts preset through the bias wait. The hold and strike
       benches preset for the first 400 ns and run warm-up cycles, and the
       hold bench gives no figure unless doubling the warm-up moves it by less
       than 0.05 mV. The top bench starts with every capacitor discharged.
     - hold, top
   * - R3
     - high
     - A keep-or-clear search with a level at zero leaves the MSB decision to
       numerical noise.
     - The trim DAC steers every binary unit to one folding node or the other,
       so its levels are (code - 15.5) LSB and no trial sees zero. The search
       leaves between 0 and 1 LSB, not half, which still fits the offset
       budget.
     - controller testbench in ``make test``, offset
   * - R4
     - high
     - A whole-circuit figure judged against the input sums trim residue,
       injection and gain error.
     - top.error_mv is taken after removing the held zero-input value of the
       same run, and wake-up is judged against the settled held value.
     - top
   * - R5
     - high
     - Strike figures compared only with a hold three times as long cannot see
       an error that settles.
     - The strike bench also runs unstruck, and each figure is the larger of the
       two definitions.
     - strike
   * - R6
     - medium
     - The struck node falls far below ground, the off top-plate switch
       conducts from vcmi and vcmi must recover within one track.
     - The strike bench prints the lowest voltage of the struck node and of
       vcmi.
     - strike, which also prints the lowest tail voltage and the worst
       terminal voltages of the struck path's switches.
   * - R7
     - medium
     - A fixed wait shorter than the slowest start-up, and a pd_req pulse
       shorter than a clock.
     - pd_req resets the controller at once and its release is synchronised.
       The search waits nine clock edges (at least 1.6 us), which covers the
       slowest start-up bench by more than half again.
     - controller testbench, startup, top
   * - R8
     - medium
     - Start-up judged only from every node discharged.
     - The startup bench also releases power-down after an operating point
       with pd high, and prints the worse.
     - startup
   * - R9
     - medium
     - The supply rule fails by construction in a bootstrapped switch.
     - The rule covers gate-source, gate-drain and drain-source at every
       instant. At turn-off the pull-up of the pass gate used to drive the
       floating bootstrap capacitor about 0.2 V up through the hold device,
       which put a flip switch's gate 1.73 V above its channel at ss_cold.
       The pull-ups are now 1/1, and the worst figure is 1.59 V there.
     - top (own row switch_stress: the supply less the worst gate-source,
       gate-drain and drain-source voltage of one path's three switches,
       at least 0). The strike benches print the same worst voltage and the
       time for which it exceeds the supply, which a bottom-plate strike
       causes across the off input switch.
   * - R10
     - medium
     - With free outputs in track the open-loop OTA rails and every hold slews.
     - haush_cmfb shorts the outputs together and to vcmo in every ph1.
     - hold
   * - R11
     - medium
     - The controller clocking in power-down draws current that d_cosim does
       not show.
     - haush_ctrl gates its own clock while pd_req is high, each copy with
       its own gate.
     - controller testbench, and standby, which holds the routed
       controller's cells in the states that power-down holds and its clock
       path up to the three gates, which keeps toggling.
   * - R12
     - medium
     - CI time with fault reruns and two transients per offset sample.
     - One transient per offset sample. Faults will be aimed at short benches.
     - CPU time printed by ``.ci/run``
   * - R13
     - medium
     - A real MDAC reconnecting during calibration kicks the integrating
       outputs.
     - cal is exported and the bench load parks with its series gate open while
       cal is high.
     - offset, top
   * - R14
     - medium
     - The common-mode loop checked with the hold load only.
     - The stability bench measures both loops with the hold load and with the
       light load, and prints the worse.
     - stability
   * - H1
     - high
     - One particle flips a trim or state flip-flop after calibration and every
       later sample is wrong.
     - The controller keeps its state and trim in three copies, voted and
       rewritten every clock, marked to be kept through synthesis.
     - controller testbench (a flipped copy during and after the search)
   * - H2
     - medium
     - No row judges the search that follows power-down release, while the
       bias and trim line may still be settling.
     - The offset bench judges the trimmed offset after the wake-up search from
       discharged nodes, then loads mid-code by trim_load in the same
       transient.
     - offset
   * - H3
     - medium
     - clk is not defined against the phases, so the controller could read the
       previous decision.
     - clk rises in the middle of ph1, long after the latch fires at the end of
       ph2.
     - offset at the nominal clk edge, and the row offset_clk_skew with clk
       30 ns either side of the middle of ph1 at ss_cold.
   * - H4
     - medium
     - An MDAC that keeps its series switch running during calibration loads
       the integrating outputs.
     - The next stage must keep its series switch open while cal is high, with
       its capacitors parked behind it. The bench load does so.
     - offset, top
   * - H5
     - medium
     - At ss_cold the load's transmission gate barely conducts, so the hold row
       passes unloaded.
     - The hold figure is the worse of the output and the load capacitor, and
       the flip switches are bootstrapped. The load keeps the plan's
       transmission gate, and the next stage is asked to use bootstrapped
       series switches.
     - hold. Closed: the bench load now stands for the
       first MDAC with a bootstrapped series switch.
   * - D1
     - medium
     - The OTA needed a cross-coupled pair on the folding nodes for gain, which
       the plan does not have. It cancels about 70% of the folding-node
       conductance, and at 100% the folding nodes would latch.
     - Kept with a fixed small tail. See V4.
     - ota_gain, ota_gain_mismatch
   * - D2
     - medium
     - The bootstrap gate of each flip switch floats in a frozen hold state,
       so the operating point of the noise and stability benches depends on
       leakage there.
     - The noise and stability benches now hold each boosted flip gate at
       its end-of-hold overdrive from the transient through 1 GH, as they
       hold the top plates. Left floating it settled near vdd, and with the
       output common mode at vcmo the flip switches barely conducted at
       ss_cold, which read as 54 degrees of differential margin. The noise
       bench still refuses a figure when the operating point misses the
       transient by more than 5 mV.
     - noise, stability
   * - D3
     - high
     - With the MDAC parked (its series switch opens before our hold ends, and
       stays open through calibration) the differential loop had 19 degrees
       at tt, and the hold noise was 322 uV rms.
     - 1 pF of MIM across the outputs, split into two antiparallel halves. The
       light-load margin is now 61 degrees at ss_cold and the noise 160 uV rms.
     - stability, noise
   * - D4
     - medium
     - Large output steps kick pbias, vcasp, nbias and vcasn through the
       gate-drain capacitance, and the bias diodes need about 30 ns to pull
       them back, so the output common mode drifts through the hold and the
       unequal transmission gates of the load turn that into a differential
       error.
     - 2 pF of decoupling on each OTA bias line, and on cmref and ntrim at the
       bias cell. The CMFB control now drives the whole NMOS sink.
     - hold
   * - D5
     - high
     - The output common mode sits 15 to 25 mV below vcmo, because cmref does
       not track the balance point of the CMFB control over corners. At
       ss_cold the low output then reaches 0.33 V at full scale.
     - cmref now comes from a half-scale replica of one output branch in
       haush_bias, within 1 mV of the balance point at every corner.
     - top, output_common_mode
   * - V1
     - high
     - 0.5 pC of electrons on cmc 20 ns into hold pulled it to -0.6 V, the
       sinks turned off, and the output common mode climbed to 1.5 to 1.8 V
       for several cycles, so the -0.5 V sample two cycles later was 21 mV off
       at tt and 127 mV at ss_cold.
     - cmc is returned to cmref in every ph1, so a struck charge is gone by
       the next hold, and an LVT clamp from vdd with its gate on vcmo catches
       cmc near 0.4 V (4 um wide), so cmref has little charge to give back. Resetting cmc
       to cmref opens the loop on cmref, so cmref comes from the replica of
       D5.
     - strike_loops: 0.5 pC on each of cmc, cmref, nbias, pbias, vcasn and
       vcasp at every corner, judged as the strike row (worst 0.82 mV, on cmc
       at ss_cold); output_common_mode prints the end-of-hold output common
       mode at ss_cold over 10 seeds (0.837 to 0.866 V).
   * - V2
     - high
     - One upset of the trim_load synchroniser after calibration reloads
       trim_in and reruns the search. A sub-ns pulse on pd_req resets all
       three copies, and a trim_load glitch across an edge reaches all three.
       A generic synthesis merged the three copies into one.
     - Every flip-flop, synchronisers included, sits in three copies with
       their own reset gates, voted on every edge. pd_req acts only when it
       outlasts a delay, and its fall releases at once. trim_load counts on
       two consecutive edges. Each copy is a module kept through synthesis.
       The delay exists only in simulation until the flow builds it from kit
       delay cells, which stands on the pending list.
     - controller testbench in ``make test`` (each flip-flop of each copy
       flipped and forced after the search, pd_req pulses of 0.3 to 5 ns,
       trim_load pulses across an edge), and a Yosys synthesis in ``make
       test`` that must keep exactly 54 flip-flops.
   * - V3
     - medium
     - The sample after the strike was 0 V, whose hold error is near zero by
       construction.
     - The strike bench alternates +0.5 and -0.5 V, so the sample after the
       struck +0.5 V sample is a -0.5 V step from the shorted outputs. Both
       definitions are kept.
     - strike, strike_loops
   * - V4
     - medium
     - Only the offset rows saw mismatch, and the cross-coupled pair could
       cancel all of the folding-node conductance.
     - A block bench reads the OTA's DC gain at both swing ends with its sign,
       so a latch reads as a negative gain. In 30 seeded runs no sample
       latched, but the gain first fell from 73.5 dB nominal to 59.8 dB at
       ff_hot, because the folding sources sat near saturation and mismatch
       weakened the cancellation. Lower folding nodes (the vcasp generator of
       V8 built from three copies of its first-cut parts) brought the worst
       sample to 64.9 dB. The attempts are in the failure notes.
     - ota_gain (nominal, at least 72 dB), ota_gain_mismatch (10 seeds at
       each corner, at least 62 dB, which keeps the static gain error at full
       scale within half of the whole-circuit row)
   * - V5
     - medium
     - The hold and strike benches took 11 to 14 minutes per corner and the
       layout and faults would push CI past 30 minutes.
     - The hold bench warms up 4 and 8 cycles in place of 8 and 16, the
       strike bench warms up 2 cycles, the strikes on the loop nets run two
       nets to a run in parallel, the offset bench keeps ngspice's truncation
       tolerance of 7 although the controller's bridges are XSPICE devices,
       and the three configurations run side by side. A first whole run with
       everything added here took 31.4 minutes, and a later one 38.9 minutes
       on the same design; the clean-clone run of bf2a5a2 took 19.8 minutes
       on eight cores (147 CPU minutes). With the model benches, the logic
       bench and the flow, the run of f854834 took 35.1 minutes (237 CPU
       minutes), which stands on the pending list.
     - CPU time of the whole run, printed by CI and given in the README
   * - V6
     - medium
     - At every step a folding node fell from 1.55 V to 0.15 V and took 40 to
       60 ns to recover.
     - A standard PMOS diode from vdd on each folding node, off near 1.5 V,
       catches it. The lowest folding node is now 0.32 V at ss_cold and
       0.63 V at ff_hot. The full-scale steps of the top bench still drive a
       folding node to its clamp, see X1.
     - hold prints fold_low_v
   * - V7
     - low
     - The search leaves 0 to 1 LSB, a bias of half an LSB.
     - Not changed. Centring needs a half-unit current in the DAC or a last
       half step in the search, and the trimmed offsets stay within 1.3 mV of
       the 4 mV limit's centre.
     - offset
   * - V8
     - medium
     - The start-up bench loaded the bias with 0.1 to 1 pF of ideal
       capacitance, lighter than the IP.
     - The bench loads the bias with the OTA, trim DAC, CMFB and preamp on a
       second supply and takes the later settling of the two supplies. That
       gave 1.58 us at ss_cold, so the vcasn and vcasp generators now run at
       three times the current, and start-up is 1.10 us at ss_cold. The
       controller starts its search 1.75 us after pd_req falls, which covers
       it by half again.
     - startup
   * - X1
     - high
     - At fs, 1.71 V and 0 C the whole-circuit error is 1.99 mV against
       1.95 mV, and at ss_cold 4.5 to 5.1 mV. A full-scale step slews the
       falling output with its sink alone (12.5 uA at ss_cold), and its
       folding node recovers from collapse for about 40 ns, so the -1 V and
       +1 V samples end short.
     - Not fixed. Eight attempts are in the failure notes: five sizing
       changes, the best 2.26 mV at ss_cold on the schematic, and three
       changes of the output branch's structure (a 60 uA branch with
       regulated NMOS cascodes, a recycling folded cascode and a
       zero-quiescent slew boost). The recycling folded cascode reached
       1.67 mV at ss_cold and 0.96 mV at fs, 1.71 V, 0 C, and each structure
       broke the gain at the swing ends or the stability of the loops. Each
       left a slow tail after the slew, which runs outside CI traced to the
       PMOS side of the output branch: the rising side's folding source
       falls into triode within the 0.36 V left at 1.35 V and 1.71 V, and
       the same step settles with a 1.89 V supply. A ninth attempt, a
       two-stage OTA whose output is a common-source stage, met the row at
       ss_cold (1.22 mV on the schematic and 1.34 mV drawn and extracted)
       and at fs, 1.71 V, 0 C (0.195 mV), once a track-phase input
       equalised its middle nodes and outputs. It is not kept yet, because a
       strike on cmc leaves its output common mode hundreds of millivolts
       high for a whole block and the sample after next misses the 0.1 mV
       of strike_after. Both cases stand on the pending list.
     - top at ss_cold; fs, 1.71 V, 0 C run once outside CI
   * - X2
     - medium
     - At 1.71 V and 85 C the OTA gain at the swing ends falls to 57.9 dB
       (ff) and 64.2 dB (ss), below the 72 dB of its own row, because the
       PMOS cascodes run out of headroom at 1.35 V.
     - Not fixed. make crossings on commit f538643 gives 58.2 dB (ff,
       1.71 V, 85 C), 62.3 dB (ss, 1.71 V, 85 C), 66.8 dB (ss, 1.71 V, 0 C,
       low R and C) and 69.9 dB (fs, 1.71 V, 0 C), with whole-circuit errors
       of 0.56, 0.85, 0.80 and 2.42 mV. Listed on the pending list.
     - make crossings (ota and top), run outside CI
   * - X3
     - low
     - The other crossings (ff at 0 C and 1.89 V, ff at 85 C with high
       resistors and capacitors, sf at both ends, fs at 85 C and 1.89 V) met
       every row of the ota, startup, stability and top benches that was run
       there, on commit f538643 as on earlier designs.
     - None needed.
     - make crossings (ota, startup, stability and top), run outside CI
   * - V9
     - high
     - 0.5 pC of holes on pbias 20 ns into the hold of a +0.5 V sample spoils
       the next sample by 1.81 mV at tt, against the 1 mV of the strike row.
       The strike_loops row strikes the loop nets with electrons only.
     - Every net is now struck with the polarity that its junctions collect.
       The strike bench also puts holes on cmref, nbias, pbias, vcasn and
       vcasp, which each carry a PMOS drain in the bias cell, and on both
       folding nodes. cmc touches only NMOS diffusions in the drawn CMFB, so
       it gets electrons alone. The pbias generator runs at 11 uA in place of
       5.5 uA, so its diode pulls pbias back within one track, and holes on
       pbias now move the next sample by 0.029 mV at tt. The nbias
       generator runs at 10 uA for the same reason, because holes on nbias
       moved the next sample by 0.95 mV at ss_cold.
     - strike (own rows strike_holes, strike_loops and strike_after, with
       electrons on the folding nodes as well)
   * - X4
     - medium
     - The whole-circuit error at fs, 1.71 V and 0 C is 2.16 mV on the landed
       design, where the crossing table gave 1.99 mV from an earlier design.
     - Not fixed. It belongs to the full-scale slewing of X1. The crossings
       are now a make target (make crossings), and its run on commit f538643
       gives 2.42 mV there. It stands on the pending list.
     - make crossings, run outside CI, its figures in the README
   * - W1
     - high
     - The transistors' hold errors are so small at tt and ff_hot that a model
       with no settling, or half the unity-gain frequency, passes the 0.2 mV
       agreement row, and a circuit fault moves the block parameters and the
       transistor hold together.
     - Two rows of the project's own at every corner: the model's residual
       near 20 and 35 ns into the hold must lie within a factor of 2 of the
       transistors' wherever theirs lies between 1 and 100 mV, and the
       model's own hold error must stay within 0.5 mV. The circuit fault
       (the beta multiplier's resistor drawn twice as long) is aimed at the
       second on the short model bench. The strike table, built at 0.05, 0.2,
       0.5 and 1 pC, is printed against transistor strikes at 0.1 and
       0.7 pC. Note that the step block that gives the hold parameters now
       carries the same cells as the hold configuration, so that the kick
       at the fall of ph1 and the folding nodes' recovery show in it. It
       differs in its stimulus (0.25, 0.5 and 1 V steps both ways) and in
       its holds, twice the normal length. Agreement therefore tests the
       hold equation and its fit over three step sizes more than an
       independent abstraction, and the form of that equation was chosen
       with transistor waveforms in view. Its parameters come from the
       step block alone.
     - model (model_early_ratio, model_hold_error, model_agreement,
       strike_check_mv printed), model_blocks with the fault
       bias_beta_resistor
   * - W2
     - high
     - At ss_cold the agreement window is e^-7.8 of the step, the 0.5 V step
       already drives a folding node to its clamp, and a dead time from a
       full-scale step on the OTA alone is all in or all out. C_in can't be
       read from the extracted wiring.
     - The step block runs the OTA in closed loop with the hold load at
       0.25, 0.5 and 1 V steps each way, and the hold equation's head start
       and slow tail are interpolated in the step size, so they are
       continuous in it. C_in comes from an AC run. The model is printed
       against the transistors for a +-1 V hold at every corner.
     - model (full_scale_mv printed)
   * - W3
     - high
     - The model bench as first planned took 12 to 18 minutes a corner, and a
       fault aimed at it would end CI past 30 minutes.
     - The fault is aimed at the short bench model_blocks, which runs the
       block simulations and the model alone. The model bench warms up two
       cycles and strikes six successive holds of one transient. The README
       gives the CPU time of both benches at ss_cold.
     - CPU time in the README
   * - W4
     - medium
     - The flow's timing-driven placement removes buffers, which turns a
       chain of delay cells ahead of an AND gate into one cell.
     - The pd_req filter is a chain of the kit's delay cells under
       dont_touch in synthesis and in the SDC, and the flow bench reads the
       routed chain's shortest delay at the fast corner. The transistor
       benches keep the simulated delay at zero, because d_cosim can't roll
       the logic back when ngspice steps back in time.
     - flow (flow_filter_delay)
   * - W5
     - medium
     - A stock placement puts copies of one bit within a few um of each
       other, and one clock gate feeds all copies, so an extra clock edge
       during the search ends about 8 mV off.
     - Each copy is placed in its own strip, and a flow row reads the least
       distance between two copies of one bit. Each copy has its own clock
       gate. After the search, two check trials confirm that the comparator
       flips between the final code and the one above, and the search runs
       again only when a second level fails (W7).
     - flow (flow_copy_distance, flow_flops, flow_untripled), logic (extra
       clock edge during the search)
   * - W6
     - high
     - The next-state logic and the voter were shared by the three copies, so
       a 20 ns transient on the shared next word wrote all three copies and
       reran calibration in the middle of a spill.
     - Each copy votes the three words itself and computes its own next word,
       and the outputs are voted once more.
     - logic (a 20 ns transient on one copy's next word across a clock edge,
       and one upset of each flip-flop of one copy), and the fault
       voter_pair
   * - W7
     - high
     - OTA noise near a trim level failed 25 of 1001 wake-ups of the logic
       bench, whose search rerun put the first settled sample past 4.5 us.
     - A failed check is decided again, then steps the code across that
       level.
     - logic (fine offsets, logic_wakeup)
   * - L4
     - medium
     - CI took 35.5 minutes, and the drawn path and bias will add about 20 CPU
       minutes with their own configurations.
     - The strike bench strikes the plates, the loop nets and the folding
       nodes, with electrons and with holes, in successive blocks of one
       transient behind an unstruck reference block. The next sample of each
       block is held three times as long and read at both ends of its hold,
       so no second transient is needed for the settling definition. The
       sample after each next sample must match the reference within 0.1 mV.
       The hold bench reads both warm-ups from one transient per hold length.
     - strike (strike_after), and the CI time in the README
