* ============================================================================
* behaviour.spice    Fitted model against temperature, outputs held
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

* The knee points need a tighter tolerance than the default to land on the
* model's equations.
option reltol=1e-6

save @ndut[imaster] i(vsupply)
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

dc temp -40 125 5
let imaster = @ndut[imaster]
let idd     = -i(vsupply)
wrdata behaviour.dat imaster idd
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
.endc

.end
