* ============================================================================
* macro.spice    Whole macro against temperature, outputs held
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

op
if @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id] < 1e-6
  echo "macro did not start in the operating point"
  quit 1
end

save @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id] i(vsupply)
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

dc temp -40 125 5
let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let idd     = -i(vsupply)
wrdata macro.dat imaster idd
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
.endc

.end
