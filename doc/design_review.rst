.. ==========================================================================
.. design_review.rst    Findings of the plan reviews and their cover
.. ==========================================================================

Pintail-Bias Design Review
==========================

1 Scope
-------

The plan was reviewed twice before design, against the specification alone, by readers who
had no part in it. The first review (F1 to F15) reworked the architecture. The second (S1 to
S3) was taken along with the first transistor cut and checked by simulation where a run could
show it. The first transistor cut (R1 to R15), the signed-off macro (R16 to R32) and the plan
revised from it (R33 to R38) were reviewed after that, in sections 3 to 5. Every finding was
accepted and no limit was eased.

2 Findings
----------

Each finding is listed below with its failing case, its severity, the fix and the run or test
that shows it. A row name refers to a row of the sign-off configuration, which runs at every
corner (tt, slow, fast and the two crossings) and at -40 C, 27 C and 125 C unless its row
names fewer. The figures in the failing cases are the reviews' own, worked by hand from the
kit's model files and from operating points of single kit devices, not from runs of this
design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - F1
     - pfet_01v8 needs 1.26 V of VSG at slow, -40 C, so the RS branch, MN3 and the sink
       loads ran out of headroom at 1.6 V.
     - serious
     - The core's PMOS (MP1, MP2 and MP3) are pfet_01v8 units of 8/4, chosen for their low
       gds / I in the fourth core (the note Line change of the plain core, four attempts),
       and hold their headroom by row mp2_headroom. Sink loads are pfet_01v8_lvt diodes.
       pb_pmirror uses pfet_01v8 units of W/L 20, which hold PBIAS at 0.37 V at slow, -40 C.
     - Rows master_range, function, sink_pin and source_room at every corner.
   * - F2
     - At constant gm the overdrive grows about 2.2 times from -40 C to 125 C, and the RS
       branch and MN3 starve at slow, 125 C.
     - serious
     - MN1 sized for about 0.2 V of overdrive at 27 C, headroom budgeted at both ends.
     - Rows master_range and function at every corner and temperature.
   * - F3
     - An lvt cascode over a regular PMOS sets VSD,B at the threshold gap, 0.44 V to 0.76 V.
     - serious
     - pb_pmirror uses pfet_01v8 for MB and MC, with VSD,B set by the lower threshold of
       the 0.5 um cascode.
     - Row source_compliance at every corner and temperature. VSD,B over VSDsat,B in the
       note Mirror stacks sized for the highest current.
   * - F4
     - The mismatch budget left out the cascode pair and designed to the limit.
     - serious
     - Three pairs per chain, designed to 1.15%.
     - Rows ratio_sigma_snk0 to ratio_sigma_src3, 30 samples at tt.
   * - F5
     - MB at 60% of its saturation voltage gives about 3 Mohm, a 6% change over the swing.
     - serious
     - MB at 90% or more of VDSsat at slow, -40 C, with a long cascode.
     - Row sink_compliance at slow, row sink_compliance_all at every corner and temperature.
   * - F6
     - A plain K = 4 core moves 3.4% to 7.6% from 1.6 V to 1.98 V at the planned sizes.
     - serious
     - Low-pdiblc2 bins, long devices, DC sweep before mirror sizing.
     - Row master_line at every corner and temperature; the note Master current across the supply, plain core.
   * - F7
     - A READY delay of C V / I spreads four times over the corners, against C / gm settling.
     - serious
     - The trip level is a master copy through res_high_po, so the delay scales as C R.
     - Rows wakeup and wakeup_ready at every corner and temperature.
   * - F8
     - READY could rise with every output 3% low and still pass, because the ratio used the
       instantaneous master.
     - serious
     - Ratio against the settled master, wakeup_ready row, band entry by last exit.
     - Row wakeup_ready; tests top.ready_err_pct, top.ratio_err_pct and last_exit.
   * - F9
     - Gate lines of pb_ready and pb_startup floated in PD, 0.2 V from VDD.
     - serious
     - PDI and PDB reach both blocks, and pd_line_mv reads every gate net.
     - Row pd_lines; tests pd_nets.every_gate_listed and pd_nets.only_gates_listed.
   * - F10
     - PBIAS carries 2 pF to 6 pF and could take READY past 3 us at slow, -40 C.
     - serious
     - Each line budgeted as C VGS / I + 5 C / gm.
     - Row wakeup at slow.
   * - F11
     - An injector into NG puts its residual into the sinks but not the sources.
     - minor
     - The injector sinks from PG.
     - Row startup_release.
   * - F12
     - On a 1 ms ramp the timer fires while the core is starved.
     - minor
     - The timer is held reset until a replica stack conducts, and a ramp guard holds it
       until the supply stops.
     - Rows startup_ready and startup_held (project rows), t_ready_us printed.
   * - F13
     - A 1 ms ramp at a 1 ns step takes 18 minutes.
     - minor
     - Step capped at tramp / 1000 and at least 50 ns, stop 1 ms after the ramp.
     - CI time printed by .ci/run.
   * - F14
     - With ute and tc2 the master range ends move to 4.6 uA and 23.3 uA.
     - minor
     - RS set from a typical run.
     - Row master_range.
   * - F15
     - The master probe might not survive the netlisting.
     - minor
     - The core stays a schematic cell, so the device name holds.
     - Every run of the top, master, mismatch, startup and loop benches.
   * - S1
     - gm/I at -40 C is about 1.45 times its 27 C value, so a sigma sized at 27 C exceeds
       1.5% when cold.
     - serious
     - Mirror pairs sized at slow, -40 C, and a 30-sample run there.
     - Rows ratio_sigma_slow_snk0 to ratio_sigma_slow_src3 (project rows).
   * - S2
     - On a slow ramp at slow, 125 C, READY rises while the PBIAS branch is starved, because
       the timer only sees copies of the monitors.
     - serious
     - A ramp guard holds the timer until the supply stops, for ramps up to 4 ms.
     - Rows startup_ready and startup_held (project rows).
   * - S3
     - Master range and headroom are worst where transistor and resistor corners do not
       cancel (slow with low RS, hot; fast with high RS, cold).
     - serious
     - Both crossings are corners of the sign-off configuration.
     - Corners slow_lowr and fast_highr, every row without a corner list.

3 Review of the first transistor cut
------------------------------------

The first transistor cut was read as netlists and waveforms, with single benches on the
schematic netlists (R1 to R8), and the plan revised from it was read once more (R9 to R15).
Each finding is listed below with the run, row or test that covers it now. Every serious
finding names its run, a `signoff sim` of signoff/pintail_bias.toml with pb_nmirror and
pb_pmirror extracted from their layouts and the other cells on their schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - At slow transistors with low RS, 125 C the sinks moved 18.5% and the sources 18.2%
       over the swing, because MB (nfet_01v8 2.5/10) needed about 0.9 V of overdrive.
     - serious
     - Both stacks sized for 17 uA hot, near 0.29 V each, in the note Mirror stacks sized
       for the highest current.
     - Rows sink_compliance_all and source_compliance at every corner and temperature, run
       `compliance --corner tt,slow,fast,slow_lowr,fast_highr --at temp=-40,27,125`, worst
       0.78% and 0.80%.
   * - R2
     - master_line was 3.78% at slow, -40 C against 2%.
     - serious
     - K = 32 with M = 4, K M = 128, MN2 in weak inversion with weight 1 / ln(K M), MP2 of
       pfet_01v8 8/4 at 0.008 /V, in the note Line change of the plain core, four attempts.
       Channel length did not bring MN2 to 0.05 /V, and the 1.5% target is not reached.
     - Row master_line at every corner and temperature, run `master --corner
       tt,slow,fast,slow_lowr,fast_highr --at temp=-40,27,125`, worst 1.80% at slow_lowr,
       -40 C.
   * - R3
     - On a 1 ms ramp READY rose at 0.8 V to 1.1 V with the outputs 16% to 84% from settled.
     - serious
     - A ramp guard in pb_ready holds the timer until the supply stops, in the note READY on
       a slow supply ramp.
     - Rows startup_ready and startup_held, run `startup --corner
       tt,slow,fast,slow_lowr,fast_highr --at temp=-40,125 --at tramp=1e-6,1e-3`.
   * - R4
     - startup_ready counts the master's own line change on a ramp to 1.98 V.
     - minor
     - Row startup_held judges the outputs against their value settled at the supply
       present when READY rises, from a second analysis of the same deck.
     - Row startup_held, tests of startup.startup_held_pct.
   * - R5
     - At slow, low RS, 125 C NBIAS sat at 1.18 V, leaving MP3 0.42 V, and the sinks read
       2.62% low.
     - minor
     - The lower stack of R1 holds NBIAS near 0.68 V there, by the operating point of the
       note Mirror stacks sized for the highest current, taken with the third core.
     - Row function at every corner and temperature.
   * - R6
     - source_compliance was 0.95% at slow with no margin before extraction.
     - minor
     - Stack sizing of R1 and R10.
     - Row source_compliance on the extracted pb_pmirror.
   * - R7
     - The READY trip never ran under mismatch.
     - minor
     - 30 fixed-seed samples of the top bench at slow.
     - Row ready_under_mismatch (project row).
   * - R8
     - The mirror schematics held MIM wire-load capacitors that LVS would not find.
     - minor
     - Wire loads between blocks live in the top cell only.
     - lvs of signoff/pb_nmirror.toml and signoff/pb_pmirror.toml.
   * - R9
     - Ten times MB's W/L at the first areas gives 1.6% to 2.3% per chain, and the areas that
       recover it load PBIAS with 15 pF to 20 pF.
     - serious
     - Mismatch split redone at the gm / I of each pair, with pfet_01v8 MB in pb_pmirror for
       its lower AVT, in the notes Mirror stacks sized for the highest current and Mirror
       mismatch, first split. PBIAS carries 10.9 pF by that note's estimate from the gate areas,
       and needs no boost.
     - Rows ratio_sigma at tt and slow, run `mismatch --corner tt,slow --samples 30`, and
       row wakeup, run `top --corner tt,slow,fast,slow_lowr,fast_highr --at
       temp=-40,27,125`.
   * - R10
     - With every gate on one line MB sits near 40% of its saturation voltage.
     - serious
     - pb_nmirror takes the Rc form, RC of res_high_po 1.41/16.9 in the input unit. In
       pb_pmirror the 0.5 um cascode's lower threshold sets VSD,B at 1.1 to 1.4 VSDsat,B.
     - Compliance rows, run as in R1.
   * - R11
     - A stack of ten times MB's W/L needs about 0.40 V at 17 uA hot.
     - serious
     - MB sized from the row, about 0.15 V of saturation voltage hot, confirmed by an
       operating point in the note Mirror stacks sized for the highest current.
     - Compliance rows at slow_lowr, run as in R1.
   * - R12
     - Pushing MN2 out of weak inversion at K M = 16 takes MP2 and MN3 out of saturation hot.
     - serious
     - MN2 stays in weak inversion, and MN1, MN2 and MN3 share the 10/5 unit. M = 4 and
       small units hold the gate area on NG and PG for the wake-up, in the note Core
       wake-up at high K M.
     - Rows mp2_headroom and mn3_headroom (project rows) from the same master run, least
       0.57 V and 0.20 V, and row function at slow_lowr.
   * - R13
     - A threshold-stack guard that covers 1.45 V hot trips at 1.74 V cold.
     - serious
     - A ramp sense that tracks the ramp rate, not a threshold, tabulated against the need
       at three corners in the note READY on a slow supply ramp.
     - Rows startup_ready and startup_held, run as in R3, and row wakeup at slow.
   * - R14
     - The injector residual enters MP1 with weight SP.
     - minor
     - The injector still sinks from PG, and its residual is 0.00019% of the master at
       worst, at fast_highr, 125 C, in the whole run of the README.
     - Row startup_release.
   * - R15
     - K = 4 text and a stale run count stayed in the plan.
     - minor
     - Text made general in K M.
     - Cell descriptions in the README.

4 Review of the signed-off macro
--------------------------------

The signed-off macro was read as netlists, layouts and waveforms, run under supply events that
no bench ran, and its mirrors extracted with resistance once outside the project's flow (R16 to
R32). The plan revised from it was read once more (R33 to R38). Each finding is listed below
with the run, row or test that covers it now. A row named here is judged in the whole sign-off
run of the README, section 3, with pb_nmirror and pb_pmirror extracted from their layouts and
the other cells on their schematic netlists, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R16
     - PD released at half of a 1 ms ramp raised READY at 1.0 V to 1.13 V with the outputs 83%
       to 96% low, and READY stayed high.
     - serious
     - A level guard in pb_ready, armed from PD release, compares a replica of the tallest
       branch taller by a res_high_po margin with a short-branch copy, and holds the timer in
       reset while the replica falls short. A floor sense holds it while the master is starved,
       in the notes READY on a slow supply ramp and READY level guard.
     - Row supply_ready, cases of PD released at 30%, 50% and 80% of a 1 ms ramp, met at every
       corner and at -40 C and 125 C.
   * - R17
     - A 10 ms ramp at fast, 125 C raised READY at 1.16 V, a plateau at 1.1 V raised it with
       the master 86% low, and a dip to 1.1 V left it high with the outputs far low.
     - serious
     - The level guard of R16 runs at all times, with hysteresis switched in the margin.
     - Rows supply_plateau, startup_held on 10 ms and 50 ms ramps, supply_dip and
       supply_ready_dip, all met since the repairs of section 6, and startup_ready_slow (not
       met, 2.20%, out of reach of any READY that rises before the ramp ends, listed in
       signoff/pending).
   * - R18
     - ready_under_mismatch at slow_lowr, 125 C had a mean of 0.800% and a sigma of 0.081%, so
       mean plus three sigma was 1.04%.
     - serious
     - The PBIAS feed of R19 starts the sources with the sinks, and the guard's copies are
       degenerated by the margin resistors.
     - Rows ready_under_mismatch, ready_under_mismatch_3sigma, ready_under_mismatch_mean and
       ready_under_mismatch_sigma, 30 samples at slow and slow_lowr.
   * - R19
     - The sources read 2.0% to 2.4% low at -40 C, because MN3 drained at PBIAS while MN1
       drained at its own VGS.
     - serious
     - MN3 left the core. Two cascoded outputs of pb_nmirror, FEED0 and FEED1, feed two input
       units of pb_pmirror, which takes the Rc form, in the note Sources fed from a cascoded
       NMOS output.
     - Row systematic at every corner and temperature, and rows ratio_sigma and feed_headroom.
   * - R20
     - The mirrors' 0.6 um source rail moved the outputs by up to +0.42%, graded by position,
       and the capacitance-only extraction cannot see it.
     - serious
     - Each half returns through a six-cut stack to a metal4 strap that meets the rail at one
       stack at the row centre. Each layout script prints the drop table.
     - Rows nmirror_return and pmirror_return of the mirrors' configurations, 2.91 uV and 1.56
       uV against 10 uV, in the note Mirror layouts, source return and matching.
   * - R21
     - Every via on a current path was a single cut.
     - serious
     - Two cuts or more on every current-path via, the ends of RC included.
     - Via counts from the GDS of make layout in the note Mirror layouts, source return and
       matching, section 3.
   * - R22
     - ISNK0 coupled 5.64 fF to the MB gate line against 0.17 fF for the other sinks, and ISRC0
       7.74 fF against 3.26 fF.
     - serious
     - A rail-tied shield track between every two tracks.
     - Coupling table of the same note, section 4, and rows nmirror_kick and pmirror_kick (not
       met, 3.65% and 1.30% at slow, listed in signoff/pending, note Output steps kick the
       other outputs).
   * - R23
     - The order ABCDEF ABCDEF passed DRC, LVS and the mirror bench unchanged.
     - serious
     - Each layout script writes the column order it drew, and layout/order.tcl reads it back
       from the flat extraction and checks its symmetry about the row centre.
     - The layout tests of make test, and the planted fault column_order of
       signoff/pb_nmirror.toml, caught by that check.
   * - R24
     - The model's READY settled at 71% to 87% of VDD.
     - serious
     - READY on a timer state of its own, rail to rail, in the note Model READY level.
     - Row model_ready_high at every corner.
   * - R25
     - The module's defaults gave 13.8 uA at 27 C, and the check deck asserted nothing.
     - serious
     - A card for each corner written by the model bench through make cards, the tt card as the
       module's defaults, and model/check.spice asserting its figures in make test.
     - make model-check in make test, and the test that holds the defaults equal to the tt
       card.
   * - R26
     - The model's supply term was fitted on the master with PBIAS held, and vdd_min was fixed
       at 1.2 V.
     - serious
     - Supply slopes of each side fitted on a macro supply sweep, and a fitted knee, in the
       note Model supply term.
     - Row model_supply_agreement at every corner.
   * - R27
     - One wake state with no delay gave 9.2 uA on a source 0.8 us after release where the
       macro gave none.
     - serious
     - Separate sink and source states of two stages, fitted to the 10% to 90% and 1% times, in
       the note Model wake-up.
     - Row model_wake_agreement, met at four corners and not met at fast_highr (10.99% against
       10%, listed in signoff/pending).
   * - R28
     - The fault reference_units_lvt put the master at 16.1 uA at tt, 27 C, and only
       gmr_drift_all caught it. No fault moved model_agreement.
     - serious
     - Project row master_nominal, and the model fault model_rs_tc_sign, a sign slip of the
       resistor's first temperature coefficient.
     - Row master_nominal (10.07 uA at tt), the faults reference_units_lvt_nominal and
       model_rs_tc_sign of the sign-off run. The fault reference_units_lvt against row
       gmr_drift_all is no longer counted as caught (note Reference fault under the level
       guard), and stands in signoff/pending.
   * - R29
     - No loop gain of the core was shown.
     - minor
     - The loop-gain bench breaks the core's loop at MP2's drains in a copy of the netlist,
       with a large inductor closing it at DC, and injects a test current into NG.
     - Row loop_gain at every corner and temperature, worst 0.365 at slow_lowr, 125 C against
       0.9, and row loop_stability beside it.
   * - R30
     - The datasheet had no absolute maximum ratings or load guidance, stated the sink range as
       0.4 V to VDD, and the design review's F1 called the core's PMOS lvt.
     - minor
     - Datasheet sections 3.1 to 3.3, the outputs' supply sensitivity and the guard trip table,
       and F1 corrected.
     - Datasheet.
   * - R31
     - The wire loads between blocks are a flat 10 fF each.
     - minor
     - Replaced by the drawn macro's extraction.
     - The whole macro drawn (architecture section 8), not built yet.
   * - R32
     - RC had no dummy segments, the taps were strapped in local interconnect, and the N-well
       edge sat 0.5 um from the PMOS cascode diffusion.
     - minor
     - RC between two dummy segments, taps strapped in metal 1, N-well 2 um past the cascode
       diffusion.
     - DRC and LVS of both mirrors' configurations, and the note Mirror layouts, source return
       and matching.

5 Review of the revised plan
----------------------------

The plan revised from section 4 was read once more against the built macro's netlists and
notes (R33 to R38). Each finding is listed below with what covers it now. R35 to R38 belong
partly to later work, the whole macro drawn and the programmable ratios, and say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R33
     - A guard that trips at 99% of a short-branch copy cannot fit between the need and 1.6 V.
     - serious
     - A replica taller by a res_high_po margin, with a coarse threshold at 92% of the short
       branch and hysteresis in volts. The margin reached about 0.3 V, because the core, not
       the mirror stack, sets the need.
     - Trip table of ``make trips`` in the datasheet, section 6.2, with the guard of R43: the
       rising trip plus three sigma is 1.579 V or less and the falling trip less three sigma
       lies 17.1 mV or more above the need.
   * - R34
     - Every route to a 1% systematic error breaks another row.
     - serious
     - The feed of R19 with two unit pairs, which holds the wake-up, in place of larger MP2,
       MP3 and NMOS MB, which broke master_line (2.46%).
     - Rows systematic, ratio_sigma, wakeup and master_line.
   * - R35
     - Off units with their gates on the line load it 1.2 to 1.5 times as much as conducting
       units.
     - serious
     - Metal-programmable ratios with spare units are later work.
     - Not built yet. The datasheet advises tying unused outputs to their far rail.
   * - R36
     - A boost or guard built from new full-size copies on PG or NG slows the core.
     - serious
     - The guard takes its currents from the monitor copies in pb_ready only.
     - Rows wakeup and ready_under_mismatch. The boost is later work.
   * - R37
     - The area goal and RS at a kit width.
     - serious
     - Later work, the whole macro drawn.
     - Not built yet.
   * - R38
     - The master probe names a schematic device of the core, the sqrt(n) gain was overstated,
       and a floor set as a share of the master falls with a starved master.
     - minor
     - The floor sense compares a copy of MONN with a VGS across a res_high_po. The probe and
       the budget text are later work.
     - Row supply_dip at -40 C. The probe stays while the core is a schematic.

6 Review of the level guard and the core's headroom
---------------------------------------------------

The guard, the PBIAS feed and the repaired model were read before they landed, and the plan
revised from that reading was worked once more by hand (R39 to R59). The findings on the core's
headroom, READY and the mirror configurations are listed below with what covers them now.
R45 to R48, R51, R52 and R57 concern the model, the datasheet's tables and the layout note, and
R50 and R58 the wake-up boost of the programmable modes. They are later work and are not listed
here. R60 was found later, by a bench of PD pulses. A row named here is judged in the whole
sign-off run of the README, section 3, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R39
     - The need was 1.47 V to 1.56 V, 41 mV under 1.6 V at slow_lowr, -40 C, because the core's
       pfet_01v8 8/4 units took a VSG near 1.2 V.
     - serious
     - Core PMOS as pfet_01v8_lvt units of 4/8, NMOS as nfet_01v8 8/4 and RS at the kit width
       of 1.41 um, in the note Core headroom at the minimum supply, attempts 1 to 3.
     - Row need, from the slow triangle of the supply bench at every corner and at -40 C, 27 C
       and 125 C, 1.390 V to 1.471 V against 1.50 V, worst at slow_lowr, -40 C. The 1.45 V target is
       missed at slow_lowr and at fast, -40 C (1.455 V)
   * - R40
     - A sag to 1.45 V and a dip to 1.43 V left READY high with the outputs 4.5% to 16% low.
     - serious
     - The lower need of R39, the guard's trips against it (R43) and the falling-edge detector
       (R41).
     - Row supply_dip, the longest time READY is high with an output out of its band, over the
       sag, the dips to 1.4 V, 1.2 V and 1.0 V and every other case of the supply bench,
       1.01 us or less against 2 us,
       worst at slow, 125 C
   * - R41
     - READY fell 4.39 us after the outputs left their band in a dip to 1.2 V at tt, 125 C.
     - serious
     - A falling-supply edge detector on Q, with a MIM of its own into a node held at VSS by
       a res_high_po (R56), in the note READY level guard, section 10.
     - Row supply_dip, 1.01 us or less against 2 us
   * - R42
     - After a dip READY rose with the outputs 2.5% to 3.4% off at fast, -40 C.
     - serious
     - A latch set when the guard falls with READY high and cleared by PD adds MIM to the timer
       after a dip. A PD pulse inside a dip clears that latch, so a rising-edge hold keeps the
       timer in reset while the supply rises fast and for about 0.5 us after, in the note READY
       level guard, sections 11 and 14.
     - Row supply_ready_dip over the dips, the PD pulse in a dip to 1.3 V and the sag,
       0.83% or less against
       1%, worst in the sag at fast_highr, 125 C
   * - R43
     - The trip sigma of 18 mV to 27 mV left no margin that met both ends of the window.
     - serious
     - The guard's input is an NMOS mirror input unit of its own fed by MONP, the monitor
       output unit of pb_pmirror, in place of the copy MGIN0 off the MONN diode, and the trip
       share is 0.81, in the note READY level guard, section 15. The trip sigma fell from
       18 mV to 21 mV to 8.7 mV to 9.6 mV there, and reads 6.0 mV to 6.5 mV in the trip table
       of the datasheet, section 6.2.
     - Rows guard_rise_3sigma (1.5788 V against 1.6 V), guard_fall_margin_3sigma (+17.14 mV
       against 0 mV) and guard_hysteresis_mean (13.08 mV against 15 mV) of ``make trips``, 30
       samples at slow, slow_lowr and fast, -40 C and 125 C, in the datasheet, section 6.2
   * - R44
     - startup_ready_slow judged READY on a slow ramp against the value at 1.98 V, which no trip
       below 1.6 V can meet, since the outputs move 1.67% to 1.76% from 1.6 V to 1.98 V.
     - serious
     - Ramps of 10 ms and 50 ms that stop at 1.6 V are judged against the band, and
       startup_ready_slow stays printed with its three attempts as out of reach.
     - Row supply_ready on the 10 ms and 50 ms ramps, 0.85% or less against 1%. Row startup_ready_slow stands
       in signoff/pending, 2.47% at fast_highr, -40 C
   * - R49
     - The mirror configurations integrated with the trapezoidal rule while the macro's used
       gear.
     - minor
     - method=gear in both mirror configurations.
     - Rows nmirror_kick and pmirror_kick, read again under gear and listed in
       signoff/pending, in the note Output steps kick the other outputs
   * - R53
     - The whole CI on a clean clone took 18 min 22 s with other jobs running.
     - minor
     - Every supply case ends about 100 us after its last event and every startup run 100 us
       after its ramp, since READY's lag is 5 us or less without the ramp sense. No case was
       dropped.
     - CI time in the README, section 5, 15 min 29 s for the whole ``.ci/run`` on a
       clean clone, 917 s of it in ``make test``, with the pulse bench
   * - R54
     - lvt 8/4 core units would have put master_line near 2.7%, and larger pfet_01v8 units
       gained too little VSG.
     - serious
     - lvt units of 4/8, with NG's gate cut by the NMOS units of 8/4. The top bench at slow,
       -40 C was run before the change was adopted.
     - Rows master_line, 1.70% at slow, -40 C against 2%, and wakeup, 2.61 us at
       slow, -40 C against 3 us
   * - R55
     - Six sigma of the trip, the hysteresis and the corner spread did not fit the window from
       the need to 1.6 V.
     - serious
     - Need held by row need at 1.50 V (R39), guard input on an output unit of its own and
       trip sigma cut (R43), hysteresis 15 mV or less, and the sum of six sigma, hysteresis and
       spread tabulated per corner in the note READY level guard, section 15.2.
     - The sum fits the window at every corner of the trip table, by 12 mV at least
       (slow_lowr, 125 C). The corner spread of the falling trip less the need is 50 mV,
       against the 30 mV goal, which is not met
   * - R56
     - The edge detector's threshold followed its node's history and missed dips from 1.6 V
       and dips with PD low since power-up.
     - serious
     - The detector's own MIM of about 2 pF into DET, held at VSS by 500 kohm of res_high_po,
       with the falling device gated from a bias diode.
     - Row supply_dip over the dips from 1.6 V at slow and slow_lowr and the dips 200 us after
       a power-up with PD low, 1.01 us or less against 2 us
   * - R59
     - READY rose 166 us to 212 us after the supply reached its final value, held by the ramp
       sense.
     - serious
     - The ramp sense is removed, since the level guard holds READY low below the need.
     - Row ready_lag over every case of the supply bench, 4.03 us or less
       against 5 us, worst after the dip to 1.0 V at fast_highr, 125 C
   * - R60
     - PD pulses of 10 ns to 80 ns gave 3.65 us wake-ups and READY 3.23% off (note READY
       after a short PD pulse).
     - serious
     - A 0.15 us to 0.30 us power-down hold, RH cleared by PDI.
     - pulse_wake 2.73 us, pulse_ready 0.68%
