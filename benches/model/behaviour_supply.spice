* ============================================================================
* behaviour_supply.spice    Fitted model against supply, outputs held
* ============================================================================

* The OSDI library is loaded before the netlist is parsed, because the
* fitted card names its module.
.control
pre_osdi pintail_bias.osdi
.endc

.include setup.spice
.include card.spice
.include held.spice

* ----------------------------------------------------------------------------
* Model
* ----------------------------------------------------------------------------
ndut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias_fitted

.control
set num_threads=1
option numdgt=9
set wr_singlescale
set wr_vecnames
option reltol=1e-6

save @ndut[imaster]
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

option temp=-40
dc vsupply 0.9 1.98 0.02
let imaster = @ndut[imaster]
wrdata behaviour_supply_cold.dat imaster
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

option temp=27
dc vsupply 0.9 1.98 0.02
let imaster = @ndut[imaster]
wrdata behaviour_supply_room.dat imaster
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

option temp=125
dc vsupply 0.9 1.98 0.02
let imaster = @ndut[imaster]
wrdata behaviour_supply_hot.dat imaster
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
.endc

.end
