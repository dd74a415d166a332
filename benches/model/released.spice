* ============================================================================
* released.spice    Supply ramp, PD release and held outputs
* ============================================================================

* The macro and its model are simulated under these same conditions. PD is
* released at 5 us, and the outputs are held as in held.spice.
vsupply  supply_source  0    pwl(0 0  1u {vdd})
rsupply  supply_source  vdd  1
vload    vload          0    pwl(0 0  1u {vdd})
vpd      pd_source      0    pwl(0 0  1u {vdd}  5u {vdd}  5.001u 0)
rpd      pd_source      pd   1k
vsink    sink_pin       0           0.9
vsource  vdd            source_pin  0.9

xloads   isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 sink_pin source_pin  bench_swept_outputs
xlogic   ready vload 0                                                  bench_logic_load
