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
     - Every PMOS of the core is pfet_01v8_lvt, and sink loads are pfet_01v8_lvt diodes.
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
