* ============================================================================
* loop.spice    Reference loop response to a supply step
* ============================================================================

.include spice/pintail_bias.spice
.include benches/loads.spice

* ----------------------------------------------------------------------------
* Supplies: 1.6 V, then a 100 ns step to 1.98 V
* ----------------------------------------------------------------------------
vsupply  supply_source  0  pwl(0 0  1u 1.6  15u 1.6  15.1u 1.98)
rsupply  supply_source  vdd  1
vload    vload          0  pwl(0 0  1u 1.6  15u 1.6  15.1u 1.98)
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
tran 1n 22u 12u 5n

let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.dat v(vdd) imaster
.endc

.end
