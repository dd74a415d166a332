* ============================================================================
* startup.spice    Start-up from a supply ramp with PD low
* ============================================================================

.include spice/pintail_bias.spice
.include benches/loads.spice

.param tramp=1e-6

* Supply clip time, moved to the READY rise for the held run
.param thold=1

* Step cap, a thousandth of the ramp and at least 50 ns, so that the cap
* asks for no more than 1000 steps on the ramp and 20000 after it.
.param     step_cap  = {max(tramp/1000, 50n)}
.csparam   held_step = {step_cap}

* ----------------------------------------------------------------------------
* Supplies and power-down
* ----------------------------------------------------------------------------
vsupply  supply_source  0  pwl(0 0  {min(tramp, thold)} {vdd*min(thold/tramp, 1)})
rsupply  supply_source  vdd  1
vload    vload          0  pwl(0 0  {min(tramp, thold)} {vdd*min(thold/tramp, 1)})
vpd      pd_source      0  0
rpd      pd_source      pd  1k

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias
xloads  isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 vload 0         bench_output_loads
xlogic  ready vload 0                                                  bench_logic_load

* Stop 100 us after the ramp, twenty times READY's lag limit
.tran {step_cap} {tramp+100u} 0 {step_cap}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ----------------------------------------------------------------------------
* Ramp run
* ----------------------------------------------------------------------------
save v(vdd) v(ready) @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xstart.xminj.msky130_fd_pr__nfet_01v8[id]
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
run

let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let iinject = @m.xdut.xstart.xminj.msky130_fd_pr__nfet_01v8[id]
wrdata startup.dat v(vdd) v(ready) imaster iinject
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

* ----------------------------------------------------------------------------
* Held run, supply stopped at its level when READY rises
* ----------------------------------------------------------------------------
* The PWL keeps the ramp's slope up to the clip time and holds there, and the
* hold lasts 50 us so that every output settles at that supply.
let ready_half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran held_from_s when v(ready)=ready_half rise=1
let held_stop = held_from_s + 50e-6
alterparam thold = $&held_from_s
reset
save v(vdd)
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
tran $&held_step $&held_stop 0 $&held_step
wrdata startup_held.dat v(vdd)
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
.endc

.end
