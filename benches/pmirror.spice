* ============================================================================
* pmirror.spice    Drawn PMOS mirror fed by a core-like copy
* ============================================================================

.include benches/loads.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsupply  supply_source  0  pwl(0 0  1u {vdd})
rsupply  supply_source  vdd  1

* ----------------------------------------------------------------------------
* Input: 10 uA through a copy of the core's MN3
* ----------------------------------------------------------------------------
* The bench reference is ideal, so the mirror sees the output impedance of
* MN3 as it does in the macro.
ireference  vdd   gate  10u
xdiode      gate  gate  0  0  sky130_fd_pr__nfet_01v8 W=10 L=5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy       copy  gate  0  0  sky130_fd_pr__nfet_01v8 W=10 L=5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
vmin        pbias  copy  0

* ----------------------------------------------------------------------------
* Mirror and its next-stage loads
* ----------------------------------------------------------------------------
xdut    vdd pbias isrc0 isrc1 isrc2 isrc3 monp  pb_pmirror
vmout0  isrc0  load0  0
vmout1  isrc1  load1  0
vmout2  isrc2  load2  0
vmout3  isrc3  load3  0
vmmon   monp   loadm  0
xload0  load0  0  bench_source_load
xload1  load1  0  bench_source_load
xload2  load2  0  bench_source_load
xload3  load3  0  bench_source_load
xloadm  loadm  0  bench_source_load

.control
set num_threads=1
save i(vmin) i(vmout0) i(vmout1) i(vmout2) i(vmout3) i(vmmon)
tran 10n 20u 19u 50n

let iin   = i(vmin)
let iout0 = i(vmout0)
let iout1 = i(vmout1)
let iout2 = i(vmout2)
let iout3 = i(vmout3)
let imon  = i(vmmon)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mirror.dat iin iout0 iout1 iout2 iout3 imon
.endc

.end
