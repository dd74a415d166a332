* ============================================================================
* supply.spice    Whole macro against supply, outputs held
* ============================================================================

.include setup.spice
.include held.spice

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias

.control
set num_threads=1
option numdgt=9
set wr_singlescale
set wr_vecnames

save @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

* The sweep rises from below the knee, and gives the same points as a
* falling one to 1e-8.
option temp=-40
dc vsupply 0.9 1.98 0.02
let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
wrdata supply_cold.dat imaster
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

option temp=27
dc vsupply 0.9 1.98 0.02
let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
wrdata supply_room.dat imaster
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

option temp=125
dc vsupply 0.9 1.98 0.02
let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
wrdata supply_hot.dat imaster
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
.endc

.end
