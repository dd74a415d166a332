* ============================================================================
* nmirror.spice    Drawn NMOS mirror fed by a core-like copy
* ============================================================================

.include benches/loads.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsupply  supply_source  0  pwl(0 0  1u {vdd})
rsupply  supply_source  vdd  1

* ----------------------------------------------------------------------------
* Input: 10 uA through a copy of the core's MP1 and MP3
* ----------------------------------------------------------------------------
* The bench reference is ideal, so the mirror sees the output impedance of
* MP3 as it does in the macro. One diode unit at 2.5 uA drives four copy
* units, as MP1 drives MP3 at M = 4.
ireference  gate  0  2.5u
xdiode      gate  gate  vdd  vdd  sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_a     copy  gate  vdd  vdd  sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_b     copy  gate  vdd  vdd  sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_c     copy  gate  vdd  vdd  sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_d     copy  gate  vdd  vdd  sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
vmin        copy  nbias  0

* ----------------------------------------------------------------------------
* Mirror and its next-stage loads
* ----------------------------------------------------------------------------
xdut    0 nbias isnk0 isnk1 isnk2 isnk3 monn pbias  pb_nmirror
vmout0  load0  isnk0  0
vmout1  load1  isnk1  0
vmout2  load2  isnk2  0
vmout3  load3  isnk3  0
vmmon   loadm  monn   0
xload0  base0  vdd  bench_sink_load
xload1  base1  vdd  bench_sink_load
xload2  base2  vdd  bench_sink_load
xload3  base3  vdd  bench_sink_load
xloadm  basem  vdd  bench_sink_load

* ----------------------------------------------------------------------------
* Output steps, one output at a time
* ----------------------------------------------------------------------------
* Each sink pin rises 1 V above its load in 10 ns and falls back 1.5 us later,
* 3 us apart, so the other outputs show the kick that its edges couple in.
* The steps begin after 20 us, past the settled table.
vstep0  load0  base0  pwl(0 0  21u 0     21.01u 1  22.5u 1  22.51u 0)
vstep1  load1  base1  pwl(0 0  24u 0     24.01u 1  25.5u 1  25.51u 0)
vstep2  load2  base2  pwl(0 0  27u 0     27.01u 1  28.5u 1  28.51u 0)
vstep3  load3  base3  pwl(0 0  30u 0     30.01u 1  31.5u 1  31.51u 0)
vstepm  loadm  basem  pwl(0 0  33u 0     33.01u 1  34.5u 1  34.51u 0)

* PMOS mirror input: four pfet_01v8 40/4 diodes, the MB halves of its two
* input units, which hold the feed drains as low as the PMOS mirror does
vmfeed  loadf  pbias  0
xfeed_a loadf  loadf  vdd  vdd  sky130_fd_pr__pfet_01v8 W=40 L=4 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xfeed_b loadf  loadf  vdd  vdd  sky130_fd_pr__pfet_01v8 W=40 L=4 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xfeed_c loadf  loadf  vdd  vdd  sky130_fd_pr__pfet_01v8 W=40 L=4 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xfeed_d loadf  loadf  vdd  vdd  sky130_fd_pr__pfet_01v8 W=40 L=4 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
save i(vmin) i(vmout0) i(vmout1) i(vmout2) i(vmout3) i(vmmon) i(vmfeed)
save v(load0) v(load1) v(load2) v(load3) v(loadm) v(base0) v(base1) v(base2) v(base3) v(basem)
tran 10n 20u 19u 50n

let iin   = i(vmin)
let iout0 = i(vmout0)
let iout1 = i(vmout1)
let iout2 = i(vmout2)
let iout3 = i(vmout3)
let imon  = i(vmmon)
* per unit, the feed being two
let ifeed = i(vmfeed) / 2
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mirror.dat iin iout0 iout1 iout2 iout3 imon ifeed

* Output steps
tran 2n 36u 20u 10n
let iout0 = i(vmout0)
let iout1 = i(vmout1)
let iout2 = i(vmout2)
let iout3 = i(vmout3)
let imon  = i(vmmon)
let ifeed = i(vmfeed) / 2
let step_iout0 = v(load0) - v(base0)
let step_iout1 = v(load1) - v(base1)
let step_iout2 = v(load2) - v(base2)
let step_iout3 = v(load3) - v(base3)
let step_imon  = v(loadm) - v(basem)
wrdata step.dat iout0 iout1 iout2 iout3 imon ifeed
+ step_iout0 step_iout1 step_iout2 step_iout3 step_imon
.endc

.end
