* ============================================================================
* supply.spice    READY under supply events: late release, dip, plateau
* ============================================================================

.include spice/pintail_bias.spice
.include benches/loads.spice

* ----------------------------------------------------------------------------
* Events
* ----------------------------------------------------------------------------
* case  event
*   1   PD released at 30% of a 1 ms ramp
*   2   PD released at 50% of a 1 ms ramp
*   3   PD released at 80% of a 1 ms ramp
*   4   READY high, supply dips to 1.2 V for 20 us and recovers
*   5   supply held at 1.3 V for 100 us on a 1 ms power-up ramp
*   6   slow triangle from 1.35 V to 1.65 V and back, for the guard trips
.param case = 1

* Supply of the held run, zero for the event run
.param held = 0

.param full      = {vdd}
.param tramp     = 1m
.param release   = {case == 1 ? 0.3 : case == 2 ? 0.5 : 0.8}
.param dip_level = 1.2
.param dip_start = 30u
.param dip_width = 20u
.param edge      = 1u
.param plateau   = 1.3
.param plateau_t = {tramp * plateau / full}
.param sweep_low = 1.35
.param sweep_top = 1.65
.param sweep_t   = 7.5m

* The triangle moves 0.04 V/ms, slow enough that the ramp sense stays off.
.param stop_time = {held > 0 ? 60u : case <= 3 ? tramp + 1m : case == 4 ? dip_start + dip_width + 1m
+                   : case == 5 ? tramp + 1.1m : 2 * sweep_t + 20u}
.param step_cap  = {held > 0 ? 50n : case == 4 ? 100n : case == 6 ? 2u : 1u}
.csparam run_stop = {stop_time}
.csparam run_step = {step_cap}
.csparam event    = {case}

* ----------------------------------------------------------------------------
* Supply points, one set for each event
* ----------------------------------------------------------------------------
.param t1 = {held > 0 ? 10u : case <= 3 ? tramp : case == 4 ? edge : case == 5 ? plateau_t : 10u}
.param v1 = {held > 0 ? held : case <= 3 ? full : case == 4 ? full : case == 5 ? plateau : sweep_low}
.param t2 = {held > 0 ? 20u : case <= 3 ? tramp + 1u : case == 4 ? dip_start : case == 5 ? plateau_t + 100u
+            : 10u + sweep_t}
.param v2 = {held > 0 ? held : case <= 3 ? full : case == 4 ? full : case == 5 ? plateau : sweep_top}
.param t3 = {held > 0 ? 30u : case <= 3 ? tramp + 2u : case == 4 ? dip_start + edge
+            : case == 5 ? tramp + 100u : 10u + 2 * sweep_t}
.param v3 = {held > 0 ? held : case <= 3 ? full : case == 4 ? dip_level : case == 5 ? full : sweep_low}
.param t4 = {held > 0 ? 40u : case == 4 ? dip_start + dip_width : t3 + 1u}
.param v4 = {held > 0 ? held : case == 4 ? dip_level : v3}
.param t5 = {held > 0 ? 50u : case == 4 ? dip_start + dip_width + edge : t4 + 1u}
.param v5 = {held > 0 ? held : case == 4 ? full : v4}

* PD follows the supply while high and is released with a 1 ns edge
.param pd_hold  = {held > 0 || case >= 5 ? 0 : 1}
.param pd_a     = {case <= 3 ? release * tramp - 1n : edge}
.param pd_b     = {case <= 3 ? release * tramp : case == 4 ? 10u : 2 * edge}
.param pd_level = {pd_hold * (case <= 3 ? release * full : full)}

* ----------------------------------------------------------------------------
* Supplies and power-down
* ----------------------------------------------------------------------------
vsupply  supply_source  0  pwl(0 0  {t1} {v1}  {t2} {v2}  {t3} {v3}  {t4} {v4}  {t5} {v5})
rsupply  supply_source  vdd  1
vload    vload          0  pwl(0 0  {t1} {v1}  {t2} {v2}  {t3} {v3}  {t4} {v4}  {t5} {v5})
vpd      pd_source      0  pwl(0 0  {pd_a} {pd_level}  {pd_b} {pd_level}  {pd_b + 1n} 0)
rpd      pd_source      pd  1k

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias
xloads  isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 vload 0         bench_output_loads
xlogic  ready vload 0                                                  bench_logic_load

.tran {step_cap} {stop_time} 0 {step_cap}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ----------------------------------------------------------------------------
* Event run
* ----------------------------------------------------------------------------
save v(vdd) v(pd) v(ready) v(xdut.xready.q) @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
run

let imaster = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let case_code = 0 * v(vdd) + $&event
wrdata supply.dat v(vdd) v(pd) v(ready) v(xdut.xready.q) imaster case_code
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

* ----------------------------------------------------------------------------
* Held run, outputs settled at the supply of the first READY rise
* ----------------------------------------------------------------------------
* The triangle needs no held run, and READY rises at the full supply after
* a dip or a plateau, where the event run's own end is the settled value.
if $&event < 4
  let ready_half = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran held_supply find v(vdd) when v(ready)=ready_half rise=1
  alterparam held = $&held_supply
  reset
  save v(vdd)
  save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
  save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
  tran 50n 60u 0 50n
  wrdata supply_held.dat v(vdd)
  + i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
  + i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
end
.endc

.end
