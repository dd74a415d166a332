* ============================================================================
* loop_core_drain.spice    Core whose MP2 drain is not on NG
* ============================================================================
.subckt pb_core VDD VSS NG PG NBIAS
XMP2A PG PG VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=8
.ends pb_core
