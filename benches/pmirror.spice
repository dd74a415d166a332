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
* Input: 20 uA through a copy of the NMOS mirror's two feed units
* ----------------------------------------------------------------------------
* The bench reference is ideal, so the mirror sees the output impedance of
* the cascoded feed as it does in the macro. The reference stack is the NMOS
* mirror's input unit, RC included, and the copy is its two feed units,
* each device one kit device of the width of all its halves.
ireference  vdd   nref  10u
xrc         nref  nfoot  0  sky130_fd_pr__res_high_po W=1.41 L=16.9
xcas_ref    nfoot nref  sref  0  sky130_fd_pr__nfet_01v8_lvt W=80 L=1 nf=1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
xbot_ref    sref  nfoot 0     0  sky130_fd_pr__nfet_01v8 W=54 L=5.4 nf=1
+ ad=15.66 as=15.66 pd=108.58 ps=108.58
xcas_copy   copy  nref  scopy 0  sky130_fd_pr__nfet_01v8_lvt W=160 L=1 nf=1
+ ad=46.4 as=46.4 pd=320.58 ps=320.58
xbot_copy   scopy nfoot 0     0  sky130_fd_pr__nfet_01v8 W=108 L=5.4 nf=1
+ ad=31.32 as=31.32 pd=216.58 ps=216.58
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
xload0  base0  0  bench_source_load
xload1  base1  0  bench_source_load
xload2  base2  0  bench_source_load
xload3  base3  0  bench_source_load
xloadm  basem  0  bench_source_load

* ----------------------------------------------------------------------------
* Output steps, one output at a time
* ----------------------------------------------------------------------------
* Each source pin falls 1 V below its load in 10 ns and rises back 1.5 us
* later, 3 us apart, so the other outputs show the kick that its edges couple
* in. The steps begin after 20 us, past the settled table.
vstep0  load0  base0  pwl(0 0  21u 0     21.01u -1  22.5u -1  22.51u 0)
vstep1  load1  base1  pwl(0 0  24u 0     24.01u -1  25.5u -1  25.51u 0)
vstep2  load2  base2  pwl(0 0  27u 0     27.01u -1  28.5u -1  28.51u 0)
vstep3  load3  base3  pwl(0 0  30u 0     30.01u -1  31.5u -1  31.51u 0)
vstepm  loadm  basem  pwl(0 0  33u 0     33.01u -1  34.5u -1  34.51u 0)

.control
set num_threads=1
save i(vmin) i(vmout0) i(vmout1) i(vmout2) i(vmout3) i(vmmon)
save v(load0) v(load1) v(load2) v(load3) v(loadm) v(base0) v(base1) v(base2) v(base3) v(basem)
tran 10n 20u 19u 50n

* per unit, the input being two
let iin   = i(vmin) / 2
let iout0 = i(vmout0)
let iout1 = i(vmout1)
let iout2 = i(vmout2)
let iout3 = i(vmout3)
let imon  = i(vmmon)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mirror.dat iin iout0 iout1 iout2 iout3 imon

* Output steps
tran 2n 36u 20u 10n
let iout0 = i(vmout0)
let iout1 = i(vmout1)
let iout2 = i(vmout2)
let iout3 = i(vmout3)
let imon  = i(vmmon)
let step_iout0 = v(load0) - v(base0)
let step_iout1 = v(load1) - v(base1)
let step_iout2 = v(load2) - v(base2)
let step_iout3 = v(load3) - v(base3)
let step_imon  = v(loadm) - v(basem)
wrdata step.dat iout0 iout1 iout2 iout3 imon
+ step_iout0 step_iout1 step_iout2 step_iout3 step_imon
.endc

.end
