# Pintail-Bias

Pintail-Bias is a SKY130 hard macro that supplies eight bias currents, four sinking and four
sourcing, to the amplifiers and converters of a mixed-signal chip. Every output copies a
constant-gm master current of 10 uA at 27 C at a ratio of 1, through self-biased wide-swing
cascode mirrors that hold the mirror drains equal at low headroom. A PD pin powers the macro
down with every bias line clamped to its rail, and READY reports settled outputs. The macro
uses only the 1.8 V devices, `res_high_po` and `cap_mim_m3_1`, and holds no digital logic.

## 1 Pinout

The macro pins are listed below.

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.6 V to 1.98 V | one supply domain |
| PD | input | CMOS, VDD | high powers down |
| READY | output | CMOS, VDD | high once every output is within 1% of final, low in PD |
| ISNK0 to ISNK3 | output | 0.4 V to VDD at -40 C | sink 10 uA at 27 C |
| ISRC0 to ISRC3 | output | 0 V to VDD - 0.4 V at -40 C | source 10 uA at 27 C |

## 2 Block diagram

```
 VDD ──┬──────────────┬──────────────────┬─────────────────────┬──────────
       │         ┌────┴─────┐  NBIAS  ┌──┴──────────┐ ISNK0..3 (sink)
 PD ──►│pb_clamp │ pb_core  ├────────►│ pb_nmirror  ├──►
       │ buffer  │ beta-mult│         └──────┬──────┘ MONN
       │ clamps  │ K=4, RS  │  PBIAS  ┌──────┴──────┐ ISRC0..3 (source)
       │         │ MP3, MN3 ├────────►│ pb_pmirror  ├──►
       └─┬──┬────┤ NG  PG   │         └──────┬──────┘ MONP
     PDI │  │PDB └──┬───────┘         ┌──────┴──────┐
         │  │   ┌───┴───────┐   PG    │  pb_ready   ├──► READY
         │  └──►│ pb_startup├──(sink) │ MIM timer,  │
         └─────►└───────────┘         │ trip copy   │
 VSS ───────────────────────────────────────────────────────────────────
```

The six leaf cells are xschem schematics in `xschem/`, joined by the hand-written top cell
`spice/pintail_bias.spice`.

| Cell | Function |
|---|---|
| `pb_core` | Constant-gm beta multiplier, K = 4, `res_high_po` RS, master copies MP3 and MN3 |
| `pb_startup` | Injector that sinks current from PG until the core conducts |
| `pb_nmirror` | NMOS self-biased wide-swing cascode mirror, four sinks and a monitor |
| `pb_pmirror` | PMOS self-biased wide-swing cascode mirror, four sources and a monitor |
| `pb_clamp` | PD buffer and the clamps of NG, PG, NBIAS and PBIAS |
| `pb_ready` | MIM timer with a trip level set by a resistor copy of the master |

## 3 Results

<!-- results begin -->
No whole sign-off run has been recorded here yet.
<!-- results end -->

## 4 Build and sign-off

Two commands build and check the macro.

```
make         # netlists the schematics and runs the top bench at typical, 27 C
make test    # measurement tests, then the whole signoff run on every configuration
```

The project needs the sky130A kit under `PDK_ROOT`, xschem, ngspice, tclsh and the sign-off
command `signoff`, which judges every row of the specification over the corners. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, which is the one list of what is not met.

Corner sets are make targets (`make typical`, `slow`, `fast`, `crossings`, `mc`, `temp`),
each a `signoff sim` of the benches at those corners. `make readme` copies the results table
of the last whole run into section 3.

## 5 Files

The folders hold one view each.

| Path | Holds |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | hand-written top cell |
| `benches/` | ngspice decks, their loads, and the Tcl figures they print |
| `signoff/` | sign-off configuration, the copied locked limits, the pending list |
| `tests/` | measurement tests, with own inputs in `tests/cases/` |
| `doc/` | design review table, notes of design failures |
