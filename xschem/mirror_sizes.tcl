# ============================================================================
# mirror_sizes.tcl    Device sizes of the two distribution mirrors
# ============================================================================

# ----------------------------------------------------------------------------
# Unit sizes, shared by the schematics and layouts
# ----------------------------------------------------------------------------

set nmirror {
    cell          pb_nmirror
    title         {NMOS self-biased wide-swing cascode mirror}
    rail          VSS
    line          NBIAS
    ports         {VSS NBIAS ISNK0 ISNK1 ISNK2 ISNK3 MONN}
    units         {IN NBIAS OUT0 ISNK0 OUT1 ISNK1 OUT2 ISNK2 OUT3 ISNK3 MON MONN}
    bottom        {nfet_01v8 2.5 10}
    cascode       {nfet_01v8_lvt 6 1.5}
    bottom_label  "MB half, 25 um2\nsets the pair sigma"
    cascode_label "MC half, W/L 4\nsets VDS,B"
    bottom_text   "MB half 2.5/10, 50 um2 a unit.\nVDSsat 0.22 V at slow -40 C leaves 0.14 V for MC.\nSink sigma 0.5% to 0.7% at slow -40 C."
    cascode_text  "MC half 6/1.5, lvt.\nW/L 4 sets VDS,B 1.18 VDSsat,B cold.\nL 1.5 for 31 Mohm a unit at 0.4 V."
}

set pmirror {
    cell          pb_pmirror
    title         {PMOS self-biased wide-swing cascode mirror}
    rail          VDD
    line          PBIAS
    ports         {VDD PBIAS ISRC0 ISRC1 ISRC2 ISRC3 MONP}
    units         {IN PBIAS OUT0 ISRC0 OUT1 ISRC1 OUT2 ISRC2 OUT3 ISRC3 MON MONP}
    bottom        {pfet_01v8_lvt 5.8 7.3}
    cascode       {pfet_01v8_lvt 40 2}
    bottom_label  "MB half, 42 um2\nsets the pair sigma"
    cascode_label "MC half, W/L 20\nsets VSD,B"
    bottom_text   "MB half 5.8/7.3, 85 um2 a unit.\nArea holds PBIAS near 4.2 pF, W/L 0.8 holds\nPBIAS at 0.57 V for MN3 at slow 125 C."
    cascode_text  "MC half 40/2, body at VDD.\nW/L 20 over MB 0.8 sets VSD,B 0.95 VSDsat,B cold.\nL 2 keeps the source change near 0.8%."
}
