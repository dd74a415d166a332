* ============================================================================
* compliance.spice    Output current across the output swing
* ============================================================================

.include spice/pintail_bias.spice
.include benches/loads.spice

* ----------------------------------------------------------------------------
* Supply and power-down
* ----------------------------------------------------------------------------
vsupply  supply_source  0  pwl(0 0  1u {vdd})
rsupply  supply_source  vdd  1
vpd      pd_source      0  0
rpd      pd_source      pd  1k

* ----------------------------------------------------------------------------
* Swept pins: sinks 0.35 V to 1.45 V, then sources VDD - 0.35 V to VDD - 1.45 V
* ----------------------------------------------------------------------------
vsink    sink_pin    0  pwl(0 0  1u 0.9  20u 0.9  25u 0.35  45u 1.45  50u 0.9)
vsource  source_pin  0  pwl(0 0  1u {vdd-0.9}  50u {vdd-0.9}  55u {vdd-0.35}
+                           75u {vdd-1.45}  80u {vdd-0.9})

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xdut    vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pintail_bias
xloads  isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 sink_pin source_pin  bench_swept_outputs
xlogic  ready vdd 0                                                    bench_logic_load

.control
set num_threads=1
save v(vdd) v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
save i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
save i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)

* The table starts after start-up, so every row in the swing is settled.
tran 10n 80u 19u 50n

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata compliance.dat v(vdd)
+ i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
+ i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)
+ v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
.endc

.end
