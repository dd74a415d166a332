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
show it. Every finding was accepted and no limit was eased.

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
