* ============================================================================
* top.spice    Whole macro: power-down, wake-up, ratio, supply current
* ============================================================================

.include spice/pintail_bias.spice
.include benches/loads.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply  supply_source  0  pwl(0 0  1u {vdd})
rsupply  supply_source  vdd  1
vload    vload          0  pwl(0 0  1u {vdd})

* ----------------------------------------------------------------------------
* PD: high, release, assert, release
* ----------------------------------------------------------------------------
vpd  pd_source  0  pwl(0 0  1u {vdd}  5u {vdd}  5.001u 0  15u 0  15.001u {vdd}
+                      20u {vdd}  20.001u 0)
rpd  pd_source  pd  1k

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias
xloads  isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 vload 0         bench_output_loads
xlogic  ready vload 0                                                  bench_logic_load

.control
set num_threads=1
save v(vdd) v(pd) v(ready) i(vsupply) @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
save v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
* power-down gate nets, as listed in pd_nets.txt
save
+ v(xdut.pdi) v(xdut.pdb) v(xdut.xclamp.dlyb) v(xdut.xclamp.st) v(xdut.xclamp.stb) v(xdut.ng)
+ v(xdut.pg) v(xdut.xstart.kick) v(xdut.nbias)
+ v(xdut.pbias) v(xdut.xnmirror.bottom_gate) v(xdut.xpmirror.bottom_gate) v(xdut.monn) v(xdut.monp) v(xdut.xready.r)
+ v(xdut.xready.vcas) v(xdut.xready.cap) v(xdut.xready.trip) v(xdut.xready.ld) v(xdut.xready.nb)
+ v(xdut.xready.out1) v(xdut.xready.out2) v(xdut.xready.q) v(xdut.xready.qb) v(xdut.xready.sch)
+ v(xdut.xready.gb) v(xdut.xready.qd)
+ v(xdut.xready.floor_ref) v(xdut.xready.floor_drive) v(xdut.xready.floor_line)
+ v(xdut.xready.floor_sense) v(xdut.xready.floor_low)
+ v(xdut.xready.det) v(xdut.xready.dbias) v(xdut.xready.rh) v(xdut.xready.lat) v(xdut.xready.latb)
+ v(xdut.xready.rise) v(xdut.xready.rise_bias)
tran 1n 30u 0 10n

let idd = -i(vsupply)
let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata top.dat v(vdd) v(pd) v(ready) idd imaster
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
+ v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
+ v(xdut.pdi) v(xdut.pdb) v(xdut.xclamp.dlyb) v(xdut.xclamp.st) v(xdut.xclamp.stb) v(xdut.ng)
+ v(xdut.pg) v(xdut.xstart.kick) v(xdut.nbias)
+ v(xdut.pbias) v(xdut.xnmirror.bottom_gate) v(xdut.xpmirror.bottom_gate) v(xdut.monn) v(xdut.monp) v(xdut.xready.r)
+ v(xdut.xready.vcas) v(xdut.xready.cap) v(xdut.xready.trip) v(xdut.xready.ld) v(xdut.xready.nb)
+ v(xdut.xready.out1) v(xdut.xready.out2) v(xdut.xready.q) v(xdut.xready.qb) v(xdut.xready.sch)
+ v(xdut.xready.gb) v(xdut.xready.qd)
+ v(xdut.xready.floor_ref) v(xdut.xready.floor_drive) v(xdut.xready.floor_line)
+ v(xdut.xready.floor_sense) v(xdut.xready.floor_low)
+ v(xdut.xready.det) v(xdut.xready.dbias) v(xdut.xready.rh) v(xdut.xready.lat) v(xdut.xready.latb)
+ v(xdut.xready.rise) v(xdut.xready.rise_bias)
.endc

.end
