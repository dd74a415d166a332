* ============================================================================
* pintail_bias.spice    Pintail-Bias top cell
* ============================================================================

.subckt pintail_bias VDD VSS PD READY ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3

* ----------------------------------------------------------------------------
* Power-down buffer and clamps
* ----------------------------------------------------------------------------
xclamp    VDD VSS PD PDI PDB NG PG NBIAS PBIAS                 pb_clamp

* ----------------------------------------------------------------------------
* Reference and start-up
* ----------------------------------------------------------------------------
xcore     VDD VSS NG PG NBIAS                                  pb_core
xstart    VDD VSS NG PG PDI PDB                                pb_startup

* ----------------------------------------------------------------------------
* Distribution mirrors
* ----------------------------------------------------------------------------
xnmirror  VSS NBIAS ISNK0 ISNK1 ISNK2 ISNK3 MONN PBIAS         pb_nmirror
xpmirror  VDD PBIAS ISRC0 ISRC1 ISRC2 ISRC3 MONP               pb_pmirror

* ----------------------------------------------------------------------------
* Bias-ready detector
* ----------------------------------------------------------------------------
xready    VDD VSS MONN MONP PDI PDB READY                      pb_ready

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
* Routing estimate of about 10 fF a line, drawn as the smallest MIM plate
* because the kit has no plain wire capacitor.
xwire_ng     NG     VSS  sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xwire_pg     PG     VSS  sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xwire_nbias  NBIAS  VSS  sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xwire_pbias  PBIAS  VSS  sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xwire_monn   MONN   VSS  sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xwire_monp   MONP   VSS  sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xwire_pdi    PDI    VSS  sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xwire_pdb    PDB    VSS  sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1

.ends pintail_bias
