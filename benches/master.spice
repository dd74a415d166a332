* ============================================================================
* master.spice    Master current across the supply range
* ============================================================================

.include spice/pintail_bias.spice
.include benches/loads.spice

* ----------------------------------------------------------------------------
* Supplies: 1.6 V, then a slow ramp to 1.98 V
* ----------------------------------------------------------------------------
vsupply  supply_source  0  pwl(0 0  1u 1.6  20u 1.6  70u 1.98)
rsupply  supply_source  vdd  1
vload    vload          0  pwl(0 0  1u 1.6  20u 1.6  70u 1.98)
vpd      pd_source      0  0
rpd      pd_source      pd  1k

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias
xloads  isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 vload 0         bench_output_loads
xlogic  ready vload 0                                                  bench_logic_load

* ----------------------------------------------------------------------------
* Probe replica of the PBIAS feed cascode
* ----------------------------------------------------------------------------
* The mirror is simulated from its extraction, whose devices are renumbered,
* so a kit device held at the feed cascode's own terminal voltages stands in
* for it and gives its saturation voltage. It draws from the bench sources
* only.
bfeed_drain   feed_drain   0  v = v(xdut.pbias)
bfeed_gate    feed_gate    0  v = v(xdut.nbias)
bfeed_source  feed_source  0  v = v(xdut.xnmirror.stack_feed0_a)
xfeed         feed_drain  feed_gate  feed_source  0  sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
save v(vdd) @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xfeed.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xfeed.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* The table starts on the 1.6 V plateau, after start-up.
tran 10n 80u 19.9u 100n

let imaster    = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let mp2_vds    = @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vds]
let mp2_vdsat  = @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let feed_vds   = @m.xfeed.msky130_fd_pr__nfet_01v8_lvt[vds]
let feed_vdsat = @m.xfeed.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata master.dat v(vdd) imaster mp2_vds mp2_vdsat feed_vds feed_vdsat
.endc

.end
