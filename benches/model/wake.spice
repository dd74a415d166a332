* ============================================================================
* wake.spice    Whole macro released from power-down, outputs held
* ============================================================================

.include setup.spice
.include released.spice

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias

.control
set num_threads=1
option numdgt=9
option method=gear
set wr_singlescale
set wr_vecnames

save v(pd) v(ready) i(vsupply) @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
tran 1n 25u 0 10n

let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let idd     = -i(vsupply)
wrdata wake.dat v(pd) v(ready) imaster idd
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
.endc

.end
