* ============================================================================
* loads.spice    Next-stage loads of the bench outputs
* ============================================================================

* ----------------------------------------------------------------------------
* Sink load, pfet_01v8_lvt diode from the load supply
* ----------------------------------------------------------------------------
.subckt bench_sink_load PIN VLOAD
xdiode  PIN   PIN  VLOAD  VLOAD  sky130_fd_pr__pfet_01v8_lvt W=16 L=2  nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* next-stage gate, about 2 pF
xgate   VLOAD PIN  VLOAD  VLOAD  sky130_fd_pr__pfet_01v8_lvt W=25 L=12 nf=1
+ ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends bench_sink_load

* ----------------------------------------------------------------------------
* Source load, nfet_01v8 diode to ground
* ----------------------------------------------------------------------------
.subckt bench_source_load PIN VSS
xdiode  PIN   PIN  VSS    VSS    sky130_fd_pr__nfet_01v8     W=8  L=4  nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* next-stage gate, about 2 pF
xgate   VSS   PIN  VSS    VSS    sky130_fd_pr__nfet_01v8     W=25 L=12 nf=1
+ ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends bench_source_load

* ----------------------------------------------------------------------------
* Logic input on READY
* ----------------------------------------------------------------------------
.subckt bench_logic_load PIN VLOAD VSS
xpull   VSS   PIN  VLOAD  VLOAD  sky130_fd_pr__pfet_01v8     W=1  L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown   VSS   PIN  VSS    VSS    sky130_fd_pr__nfet_01v8     W=0.65 L=0.15 nf=1
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends bench_logic_load

* ----------------------------------------------------------------------------
* Eight loaded outputs with 0 V current sense
* ----------------------------------------------------------------------------
.subckt bench_output_loads ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 VLOAD VSS
vmsnk0  load_snk0  ISNK0  0
vmsnk1  load_snk1  ISNK1  0
vmsnk2  load_snk2  ISNK2  0
vmsnk3  load_snk3  ISNK3  0
xsnk0   load_snk0  VLOAD  bench_sink_load
xsnk1   load_snk1  VLOAD  bench_sink_load
xsnk2   load_snk2  VLOAD  bench_sink_load
xsnk3   load_snk3  VLOAD  bench_sink_load
vmsrc0  ISRC0  load_src0  0
vmsrc1  ISRC1  load_src1  0
vmsrc2  ISRC2  load_src2  0
vmsrc3  ISRC3  load_src3  0
xsrc0   load_src0  VSS  bench_source_load
xsrc1   load_src1  VSS  bench_source_load
xsrc2   load_src2  VSS  bench_source_load
xsrc3   load_src3  VSS  bench_source_load
.ends bench_output_loads

* ----------------------------------------------------------------------------
* Eight outputs held at swept voltages, for compliance
* ----------------------------------------------------------------------------
.subckt bench_swept_outputs ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 SINK_PIN SOURCE_PIN
vmsnk0  SINK_PIN  ISNK0  0
vmsnk1  SINK_PIN  ISNK1  0
vmsnk2  SINK_PIN  ISNK2  0
vmsnk3  SINK_PIN  ISNK3  0
vmsrc0  ISRC0  SOURCE_PIN  0
vmsrc1  ISRC1  SOURCE_PIN  0
vmsrc2  ISRC2  SOURCE_PIN  0
vmsrc3  ISRC3  SOURCE_PIN  0
.ends bench_swept_outputs

* ----------------------------------------------------------------------------
* PD driver, two inverters of sky130_fd_sc_hd__inv_2 sizes
* ----------------------------------------------------------------------------
* Each inverter is the cell's two fingers of nfet_01v8 0.65/0.15 and
* pfet_01v8_hvt 1/0.15.
.subckt bench_pd_driver IN OUT VLOAD VSS
xn1a    mid   IN   VSS    VSS    sky130_fd_pr__nfet_01v8     W=0.65 L=0.15 nf=1
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xn1b    mid   IN   VSS    VSS    sky130_fd_pr__nfet_01v8     W=0.65 L=0.15 nf=1
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1a    mid   IN   VLOAD  VLOAD  sky130_fd_pr__pfet_01v8_hvt W=1    L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b    mid   IN   VLOAD  VLOAD  sky130_fd_pr__pfet_01v8_hvt W=1    L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2a    OUT   mid  VSS    VSS    sky130_fd_pr__nfet_01v8     W=0.65 L=0.15 nf=1
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xn2b    OUT   mid  VSS    VSS    sky130_fd_pr__nfet_01v8     W=0.65 L=0.15 nf=1
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2a    OUT   mid  VLOAD  VLOAD  sky130_fd_pr__pfet_01v8_hvt W=1    L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b    OUT   mid  VLOAD  VLOAD  sky130_fd_pr__pfet_01v8_hvt W=1    L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_pd_driver
