* ============================================================================
* mirrors.spice    Drawn mirrors fed with the core's currents
* ============================================================================

* The model bench writes setup.spice and tables.spice (the core's current
* into NBIAS against temperature) into the run folder. PBIAS is fed by the
* NMOS mirror, as in the top cell.
.include setup.spice
.include tables.spice

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
vsupply  vdd  0  {vdd}
binput_nbias  vdd    nbias  i = nbias_current_table()

* ----------------------------------------------------------------------------
* Mirrors, outputs held with current sense
* ----------------------------------------------------------------------------
* Each mirror is one line with the top cell's connections, so that a change
* of ports is one edit here.
xnmirror  0    nbias  isnk0 isnk1 isnk2 isnk3 monn pbias  pb_nmirror
xpmirror  vdd  pbias  isrc0 isrc1 isrc2 isrc3 monp  pb_pmirror
xloads    isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 sink_pin source_pin
+         bench_swept_outputs
vsink     sink_pin    0  0.9
vsource   vdd  source_pin  0.9
vmonn     monn        sink_pin    0
vmonp     source_pin  monp        0

.control
set num_threads=1
option numdgt=9
set wr_singlescale
set wr_vecnames

save v(nbias) v(pbias)
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

* Temperature with the outputs at 0.9 V from their rails
dc temp -40 125 5
wrdata mirrors.dat v(nbias) v(pbias)
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

* Output swing at 27 C, sinks from VSS and sources from VDD
option temp=27
dc vsink 0 1.4 0.01
wrdata mirrors_sink_swing.dat
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
dc vsource 0 1.4 0.01
wrdata mirrors_source_swing.dat
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
.endc

.end
