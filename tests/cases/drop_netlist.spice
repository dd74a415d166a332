* drop table cases: stack nodes of four halves
.subckt cell VSS NBIAS ISNK0
X1 ISNK0 NBIAS stack_out0_a VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1
X2 ISNK0 NBIAS stack_out0_b VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1
X3 bottom_gate NBIAS stack_in_a VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1
X4 bottom_gate NBIAS stack_in_b VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1
.ends cell
