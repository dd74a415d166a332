# ============================================================================
# mirror_sizes.tcl    Device sizes of the two distribution mirrors
# ============================================================================

# ----------------------------------------------------------------------------
# Unit sizes, shared by the schematics and layouts
# ----------------------------------------------------------------------------

# Both mirrors take the Rc form. RC, one res_high_po in the input unit, runs
# from the port line, which drives the cascode gates, to BOTTOM_GATE, the
# drain of MC_IN and the gate line of every MB.

# FEED0 and FEED1, cascoded outputs of the NMOS mirror, drive the PMOS
# mirror's input units IN0 and IN1, so the sources copy a cascoded drain and
# not a plain one. Two units on each side carry twice the master into PBIAS,
# which then slews twice as fast, and the input pair of each mirror averages
# over two units.
set nmirror {
    cell           pb_nmirror
    title          {NMOS self-biased wide-swing cascode mirror}
    rail           VSS
    line           NBIAS
    ports          {VSS NBIAS ISNK0 ISNK1 ISNK2 ISNK3 MONN PBIAS}
    units          {IN NBIAS OUT0 ISNK0 OUT1 ISNK1 OUT2 ISNK2 OUT3 ISNK3 MON MONN FEED0 PBIAS FEED1 PBIAS}
    bottom         {nfet_01v8 27 5.4}
    cascode        {nfet_01v8_lvt 40 1}
    resistor       {1.41 16.9}
    bottom_label   "MB half, W/L 5\nVDSsat 0.15 V at 17 uA hot"
    cascode_label  "MC half, W/L 40\nlow VDSsat,C"
    resistor_label "RC 1.41/16.9, about 4.3 kohm\nadds I RC to VDS,B"
    bottom_text    "MB half 27/5.4, 292 um2 a unit.\nW/L 10 a unit keeps VDS,B + VDSsat,C at 0.29 V, 17 uA, 125 C.\nArea holds the MB pair at 0.6% at slow -40 C, gm/I 22 /V."
    cascode_text   "MC half 40/1, lvt, the widest allowed.\nRC lifts VDS,B to 1.4 VDSsat,B hot and 2.3 cold.\nL 1 for 68 Mohm a unit from 0.4 V, slow -40 C."
}

set pmirror {
    cell           pb_pmirror
    title          {PMOS self-biased wide-swing cascode mirror}
    rail           VDD
    line           PBIAS
    ports          {VDD PBIAS ISRC0 ISRC1 ISRC2 ISRC3 MONP}
    units          {IN0 PBIAS IN1 PBIAS OUT0 ISRC0 OUT1 ISRC1 OUT2 ISRC2 OUT3 ISRC3 MON MONP}
    bottom         {pfet_01v8 40 4}
    cascode        {pfet_01v8 40 0.5}
    resistor       {1.41 8.0}
    bottom_label   "MB half, W/L 10\nVSDsat 0.17 V at 17 uA hot"
    cascode_label  "MC half, L 0.5\nlower VT sets VSD,B"
    resistor_label "RC 1.41/8, about 1.9 kohm, two units\nadd 2 I RC to VSD,B"
    bottom_text    "MB half 40/4, 320 um2 a unit, pfet_01v8 for its AVT.\nW/L 20 a unit keeps VSD,B + VSDsat,C at 0.29 V, 17 uA, 125 C.\nArea holds the MB pair at 0.75% at slow -40 C, gm/I 17 /V."
    cascode_text   "MC half 40/0.5, body at VDD.\nRC holds MB 54 mV to 77 mV above VSDsat,B,\nand leaves the feed cascode 0.11 V of room."
}
