* ============================================================================
* held.spice    Supply, PD low and held outputs for the sweeps
* ============================================================================

* The macro and its model are simulated under these same conditions. Sinks
* sit at 0.9 V, sources 0.9 V below VDD, and READY drives a logic input on
* a supply of its own.
vsupply  vdd         0           {vdd}
vload    vload       0           {vdd}
vpd      pd          0           0
vsink    sink_pin    0           0.9
vsource  vdd         source_pin  0.9

xloads   isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 sink_pin source_pin  bench_swept_outputs
xlogic   ready vload 0                                                  bench_logic_load
