* ============================================================================
* two_level.spice    Two-level netlist with known gate nets
* ============================================================================
.subckt outer VDD VSS IN
xm1 mid mid VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xinner VDD VSS mid
+ inner
xr1 IN VDD VSS sky130_fd_pr__res_high_po W=0.35 L=1
.ends
.subckt inner VDD VSS A
xm2 bias A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1
xm3 bias bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xm4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
