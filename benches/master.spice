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

.control
set num_threads=1
save v(vdd) @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xmn3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmn3.msky130_fd_pr__nfet_01v8[vdsat]

* The table starts on the 1.6 V plateau, after start-up.
tran 10n 80u 19.9u 100n

let imaster   = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let mp2_vds   = @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8[vds]
let mp2_vdsat = @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]
let mn3_vds   = @m.xdut.xcore.xmn3.msky130_fd_pr__nfet_01v8[vds]
let mn3_vdsat = @m.xdut.xcore.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata master.dat v(vdd) imaster mp2_vds mp2_vdsat mn3_vds mn3_vdsat
.endc

.end
