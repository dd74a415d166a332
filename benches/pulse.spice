* ============================================================================
* pulse.spice    Wake-up after a PD pulse with READY high
* ============================================================================

.include spice/pintail_bias.spice
.include benches/loads.spice

* ----------------------------------------------------------------------------
* Pulse timing
* ----------------------------------------------------------------------------
* The macro wakes from the first release and runs settled with READY high
* for about 10 us before the pulse. The final value of each output is its
* mean over the last 2 us of the 20 us that follow the pulse.
.param width   = 10n
.param edge    = 1n
.param release = 2u
.param pulse   = 14u
.param after   = 20u
.param stop    = {pulse + width + after}

* ----------------------------------------------------------------------------
* Supplies and PD
* ----------------------------------------------------------------------------
* The loads and the PD driver take a copy of the supply ahead of the 1 ohm,
* so that the current through it is the macro's own. The driver's input
* follows the supply while high.
vsupply  supply_source  0  pwl(0 0  1u {vdd})
rsupply  supply_source  vdd  1
eload    vload  0  supply_source  0  1
vpd      pd_source  0  pwl(0 0  1u {vdd}  {release} {vdd}  {release + edge} 0
+                          {pulse} 0  {pulse + edge} {vdd}
+                          {pulse + width} {vdd}  {pulse + width + edge} 0)
xdriver  pd_source  pd  vload  0                                       bench_pd_driver

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias
xloads  isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 vload 0         bench_output_loads
xlogic  ready vload 0                                                  bench_logic_load

.csparam run_stop = {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* The step cap is 10 ns. Against a 5 ns cap the wake-up read 0.3% lower at
* slow, 1.6 V, -40 C (20 ns pulse) and 1% higher at fast, 1.98 V, -40 C
* (10 ns pulse), where READY rises while the outputs still move and its
* figure read 0.54% against 0.68%.
save v(vdd) v(pd) v(ready)
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
tran 1n $&run_stop 0 10n

wrdata pulse.dat v(vdd) v(pd) v(ready)
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
.endc

.end
