* ============================================================================
* startup.spice    Start-up from a supply ramp with PD low
* ============================================================================

.include spice/pintail_bias.spice
.include benches/loads.spice

.param tramp=1e-6

* ----------------------------------------------------------------------------
* Supplies and power-down
* ----------------------------------------------------------------------------
vsupply  supply_source  0  pwl(0 0  {tramp} {vdd})
rsupply  supply_source  vdd  1
vload    vload          0  pwl(0 0  {tramp} {vdd})
vpd      pd_source      0  0
rpd      pd_source      pd  1k

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias
xloads  isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 vload 0         bench_output_loads
xlogic  ready vload 0                                                  bench_logic_load

* Step capped at tramp / 1000, stop 20 us after the ramp
.tran {tramp/1000} {tramp+20u} 0 {tramp/1000}

.control
set num_threads=1
save v(vdd) v(ready) @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xstart.xminj.msky130_fd_pr__nfet_01v8[id]
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
run

let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let iinject = @m.xdut.xstart.xminj.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat v(vdd) v(ready) imaster iinject
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
.endc

.end
