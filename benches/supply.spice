* ============================================================================
* supply.spice    READY under supply events, one case a run
* ============================================================================

.include spice/pintail_bias.spice
.include benches/loads.spice

.param case = 1

* ----------------------------------------------------------------------------
* Event timing
* ----------------------------------------------------------------------------
.param edge    = 1u
.param tramp   = 1m
.param wake    = 10u
.param event   = 30u
.param width   = 20u
.param quiet   = 200u
.param sag     = 2m
.param pulse   = {event + edge + 5u}
.param after   = {edge + quiet}

* Settled run, 0.5 V/ms after 50 us at the top
.param settle_start = 51u
.param settle_stop  = {settle_start + 2.4m}

* A case's sources start 1 s late in every other case, past the end of the
* longest run, so they hold 0 V there and set no breakpoint.
.param never   = 1
.func  start(n) = {case == n ? 0 : never}

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* The supply sources of all cases stand in series, and so do the PD
* sources, so each run sees the waveforms of its own case only. A case
* with PD low leaves PD at 0 V. PD follows the supply while high and is
* released with a 1 ns edge. The ripple adds to case 16 above the base
* supply, whose end marks where the supply reaches its final value.
*
*  case  event
*    0   settled run, PD low, 2.1 V falling to 0.9 V at 0.5 V/ms
*    1   PD released at 30% of a 1 ms ramp
*    2   PD released at 50% of a 1 ms ramp
*    3   PD released at 80% of a 1 ms ramp
*    4   READY high, 20 us dip to 1.2 V
*    5   100 us plateau at 1.3 V on a 1 ms power-up ramp
*    6   slow triangle, 1.35 V to 1.65 V and back at 0.04 V/ms
*    7   READY high, 20 us dip to 1.4 V
*    8   READY high, 20 us dip to 1.0 V
*    9   PD low since power-up, 20 us dip to 1.4 V after 200 us
*   10   PD low since power-up, 20 us dip to 1.2 V after 200 us
*   11   PD low since power-up, 20 us dip to 1.0 V after 200 us
*   12   20 us dip to 1.3 V, PD high for 1 us in it
*   13   READY high, sag to 1.2 V over 2 ms, 100 us there, back over 2 ms
*   14   10 ms ramp to 1.6 V, PD low
*   15   50 ms ramp to 1.6 V, PD low
*   16   READY high, 50 mV ripple at 1 MHz on top of the supply

vbase0   base0  0      pwl(0 0  {edge} 2.1  {settle_start} 2.1  {settle_stop} 0.9)   td={start(0)}
vbase1   base1  base0  pwl(0 0  {tramp} {vdd})                                  td={start(1)}
vpd1     pd1    0      pwl(0 0  {0.3*tramp} {0.3*vdd}  {0.3*tramp + 1n} 0)       td={start(1)}
vbase2   base2  base1  pwl(0 0  {tramp} {vdd})                                  td={start(2)}
vpd2     pd2    pd1    pwl(0 0  {0.5*tramp} {0.5*vdd}  {0.5*tramp + 1n} 0)       td={start(2)}
vbase3   base3  base2  pwl(0 0  {tramp} {vdd})                                  td={start(3)}
vpd3     pd3    pd2    pwl(0 0  {0.8*tramp} {0.8*vdd}  {0.8*tramp + 1n} 0)       td={start(3)}
vbase4   base4  base3  pwl(0 0  {edge} {vdd}  {event} {vdd}  {event + edge} 1.2
+                          {event + width} 1.2  {event + width + edge} {vdd})   td={start(4)}
vpd4     pd4    pd3    pwl(0 0  {edge} {vdd}  {wake} {vdd}  {wake + 1n} 0)       td={start(4)}
vbase5   base5  base4  pwl(0 0  {1.3/vdd*tramp} 1.3  {1.3/vdd*tramp + 100u} 1.3
+                          {tramp + 100u} {vdd})                                td={start(5)}
vpd5     pd5    pd4    pwl(0 0)                                                  td={start(5)}
vbase6   base6  base5  pwl(0 0  10u 1.35  7.51m 1.65  15.01m 1.35)               td={start(6)}
vpd6     pd6    pd5    pwl(0 0)                                                  td={start(6)}
vbase7   base7  base6  pwl(0 0  {edge} {vdd}  {event} {vdd}  {event + edge} 1.4
+                          {event + width} 1.4  {event + width + edge} {vdd})   td={start(7)}
vpd7     pd7    pd6    pwl(0 0  {edge} {vdd}  {wake} {vdd}  {wake + 1n} 0)       td={start(7)}
vbase8   base8  base7  pwl(0 0  {edge} {vdd}  {event} {vdd}  {event + edge} 1.0
+                          {event + width} 1.0  {event + width + edge} {vdd})   td={start(8)}
vpd8     pd8    pd7    pwl(0 0  {edge} {vdd}  {wake} {vdd}  {wake + 1n} 0)       td={start(8)}
vbase9   base9  base8  pwl(0 0  {edge} {vdd}  {after} {vdd}  {after + edge} 1.4
+                          {after + width} 1.4  {after + width + edge} {vdd})   td={start(9)}
vpd9     pd9    pd8    pwl(0 0)                                                  td={start(9)}
vbase10  base10 base9  pwl(0 0  {edge} {vdd}  {after} {vdd}  {after + edge} 1.2
+                          {after + width} 1.2  {after + width + edge} {vdd})   td={start(10)}
vpd10    pd10   pd9    pwl(0 0)                                                  td={start(10)}
vbase11  base11 base10 pwl(0 0  {edge} {vdd}  {after} {vdd}  {after + edge} 1.0
+                          {after + width} 1.0  {after + width + edge} {vdd})   td={start(11)}
vpd11    pd11   pd10   pwl(0 0)                                                  td={start(11)}
vbase12  base12 base11 pwl(0 0  {edge} {vdd}  {event} {vdd}  {event + edge} 1.3
+                          {event + width} 1.3  {event + width + edge} {vdd})   td={start(12)}
vpd12    pd12   pd11   pwl(0 0  {edge} {vdd}  {wake} {vdd}  {wake + 1n} 0  {pulse} 0
+                          {pulse + 1n} 1.3  {pulse + 1u} 1.3  {pulse + 1u + 1n} 0)  td={start(12)}
vbase13  base13 base12 pwl(0 0  {edge} {vdd}  {event} {vdd}  {event + sag} 1.2
+                          {event + sag + 100u} 1.2  {event + 2*sag + 100u} {vdd})  td={start(13)}
vpd13    pd13   pd12   pwl(0 0  {edge} {vdd}  {wake} {vdd}  {wake + 1n} 0)       td={start(13)}
vbase14  base14 base13 pwl(0 0  10m 1.6)                                         td={start(14)}
vpd14    pd14   pd13   pwl(0 0)                                                  td={start(14)}
vbase15  base15 base14 pwl(0 0  50m 1.6)                                         td={start(15)}
vpd15    pd15   pd14   pwl(0 0)                                                  td={start(15)}
vbase16  supply_base base15 pwl(0 0  {edge} {vdd})                               td={start(16)}
vpd16    pd_source pd15 pwl(0 0  {edge} {vdd}  {wake} {vdd}  {wake + 1n} 0)      td={start(16)}
vripple  supply_source supply_base pulse(0 50m {start(16) + event} 10n 10n 490n 1u)

* ----------------------------------------------------------------------------
* Supplies and power-down
* ----------------------------------------------------------------------------
* The loads take a copy of the supply ahead of the 1 ohm, so that the
* current through it is the macro's own.
rsupply  supply_source  vdd  1
eload    vload  0  supply_source  0  1
rpd      pd_source  pd  1k

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias
xloads  isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 vload 0         bench_output_loads
xlogic  ready vload 0                                                  bench_logic_load

.csparam event      = {case}
.csparam settle_end = {settle_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ----------------------------------------------------------------------------
* Run length, step cap and kind of each case
* ----------------------------------------------------------------------------
* Kind 1 marks the plateau and kind 2 the triangle, which print figures of
* their own. Each run ends about 100 us after its last event, twenty times
* the lag limit, so a READY that rises later reads as never. Against caps
* two to eight times finer, each cap reads the band figures at slow, -40 C
* within 0.03%, the need within 0.1 mV and every lag within 0.3%. The READY
* rise after a dip needs 50 ns, because the outputs still move by several
* percent per microsecond there and a 100 ns cap reads them about 0.06% low.
* A step of microseconds across the guard's release can leave the post-dip
* latch at its midpoint, which holds READY low for good. Cap the 1 ms ramps
* at 0.2 us and the slower ramps at 2 us, where 2 us on the 1 ms ramps and
* 20 us on the 10 ms ramp did so at fast and fast_highr, 125 C.
*
*  case              1      2      3      4      5      6      7      8      9      10     11     12     13     14     15     16
compose stops values 1.1m   1.1m   1.1m   0.15m  1.2m   15.03m 0.15m  0.15m  0.32m  0.32m  0.32m  0.15m  4.23m  10.1m  50.1m  60u
compose caps  values 0.2u   0.2u   0.2u   50n    0.2u   20u    50n    50n    50n    50n    50n    50n    2u     2u     2u     100n
compose kinds values 0      0      0      0      1      2      0      0      0      0      0      0      0      0      0      0
let stop = stops[$&event - 1]
let cap  = caps[$&event - 1]
let kind = kinds[$&event - 1]

* ----------------------------------------------------------------------------
* Event run
* ----------------------------------------------------------------------------
save v(vdd) v(pd) v(ready) v(xdut.xready.q) v(supply_base)
save @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
tran $&cap $&stop 0 $&cap

let imaster   = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let case_kind = 0 * v(vdd) + $&kind
wrdata supply.dat v(vdd) v(pd) v(ready) v(xdut.xready.q) v(supply_base) imaster case_kind
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

* ----------------------------------------------------------------------------
* Settled run
* ----------------------------------------------------------------------------
* A ramp of 0.5 V/ms gives outputs within 0.03% of their operating points
* above 1.3 V and costs about 0.5 s of CPU, where operating points in 10 mV
* steps need gmin stepping at most points and cost about 14 s.
alterparam case = 0
reset
save v(vdd)
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
tran 10u $&settle_end 0 10u
wrdata supply_settled.dat v(vdd)
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
.endc

.end
