* ============================================================================
* loop_core.spice    Two cells, a core with MP2 on two lines
* ============================================================================
.subckt pb_startup VDD VSS NG PG PDI PDB
XMSN KICK NG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4
.ends pb_startup
.subckt pb_core VDD VSS NG PG NBIAS
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=8
XMP2A NG PG VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=8
XMP2B NG PG VDD VDD sky130_fd_pr__pfet_01v8
+ l=4 w=8
XMP3A NBIAS PG VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=8
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=10
.ends pb_core
