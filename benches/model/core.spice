* ============================================================================
* core.spice    Core block with the mirror inputs held
* ============================================================================

* The model bench writes setup.spice (models, cells, top cell, loads) and
* tables.spice (mirror input voltages against temperature) into the run
* folder and runs this deck there.
.include setup.spice
.include tables.spice

* ----------------------------------------------------------------------------
* Supply and power-down
* ----------------------------------------------------------------------------
vsupply  vdd  0  {vdd}
vpd      pd   0  0

* ----------------------------------------------------------------------------
* Core, start-up and clamps, as in the top cell
* ----------------------------------------------------------------------------
* Each cell is one line with the top cell's connections, so that a change of
* ports is one edit here. PBIAS reaches only the clamp, because pb_nmirror
* feeds it.
xclamp   vdd 0 pd pdi pdb ng pg nbias pbias  pb_clamp
xcore    vdd 0 ng pg nbias                   pb_core
xstart   vdd 0 ng pg pdi pdb                 pb_startup

* ----------------------------------------------------------------------------
* Mirror inputs held at their voltages, with current sense
* ----------------------------------------------------------------------------
vsense_nbias  nbias       nbias_held  0
bhold_nbias   nbias_held  0  v = nbias_table()
bhold_pbias   pbias       0  v = pbias_table()

.control
set num_threads=1
option numdgt=9
set wr_singlescale
set wr_vecnames

op
if @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id] < 1e-6
  echo "core did not start in the operating point"
  quit 1
end

save @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[gm]
save @m.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] v(xcore.src) i(vsense_nbias)

* Temperature at the corner supply
dc temp -40 125 5
let imaster = @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let gm      = @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[gm]
let irs     = @m.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let vrs     = v(xcore.src)
let inbias  = i(vsense_nbias)
wrdata core.dat imaster gm irs vrs inbias
.endc

.end
