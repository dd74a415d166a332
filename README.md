# Pintail-Bias

Pintail-Bias is a SKY130 hard macro that supplies eight bias currents, four sinking and four
sourcing, to the amplifiers and converters of a mixed-signal chip. Every output copies a
constant-gm master current of 10 uA at 27 C at a ratio of 1, through self-biased wide-swing
cascode mirrors that hold the mirror drains equal at low headroom. A PD pin powers the macro
down with every bias line clamped to its rail, and READY reports settled outputs. The macro
uses only the 1.8 V devices, `res_high_po` and `cap_mim_m3_1`, and holds no digital logic.
A Verilog-A model fitted at each corner (section 4) and the datasheet `doc/datasheet.rst` go
with the transistor views.

## 1 Pinout

The macro pins are listed below.

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.6 V to 1.98 V | one supply domain |
| PD | input | CMOS, VDD | high powers down |
| READY | output | CMOS, VDD | high once every output is within 1% of its settled value, low in PD |
| ISNK0 to ISNK3 | output | current judged from 0.4 V to 1.4 V, conducting to VDD | sink 10 uA at 27 C |
| ISRC0 to ISRC3 | output | current judged from VDD - 1.4 V to VDD - 0.4 V, conducting to 0 V | source 10 uA at 27 C |

## 2 Block diagram

```
 VDD ──┬──────────────┬──────────────────┬─────────────────────┬──────────
       │         ┌────┴─────┐  NBIAS  ┌──┴──────────┐ ISNK0..3 (sink)
 PD ──►│pb_clamp │ pb_core  ├────────►│ pb_nmirror  ├──►
       │ buffer  │ beta-mult│         │ FEED0, FEED1├──┐ MONN
       │ clamps  │ KM=128,RS│         └──────┬──────┘  │ PBIAS
       │         │ MP3      │         ┌──────┴──────┐◄─┘ ISRC0..3 (source)
       └─┬──┬────┤ NG  PG   │         │ pb_pmirror  ├──►
     PDI │  │PDB └──┬───────┘         └──────┬──────┘ MONP
         │  │   ┌───┴───────┐   PG    ┌──────┴──────┐
         │  └──►│ pb_startup├──(sink) │  pb_ready   ├──► READY
         └─────►└───────────┘         │ timer, level│
                                      │ guard       │
 VSS ───────────────────────────────────────────────────────────────────
```

The six leaf cells are xschem schematics in `xschem/`, joined by the hand-written top cell
`spice/pintail_bias.spice`. pb_nmirror and pb_pmirror are also drawn by the Magic Tcl
scripts in `layout/`, and every bench simulates them extracted from that layout.

| Cell | Function |
|---|---|
| `pb_core` | Constant-gm beta multiplier, K = 32, M = 4, `res_high_po` RS, master copy MP3 into NBIAS |
| `pb_startup` | Injector that sinks current from PG until the core conducts |
| `pb_nmirror` | NMOS self-biased wide-swing cascode mirror in the Rc form, four sinks, a monitor and two outputs that feed PBIAS, drawn |
| `pb_pmirror` | PMOS self-biased wide-swing cascode mirror in the Rc form, two input units, four sources and a monitor, drawn |
| `pb_clamp` | PD buffer and the clamps of NG, PG, NBIAS and PBIAS |
| `pb_ready` | MIM timer with a trip level set by a resistor copy of the master, a level guard on a replica of the tallest branch, and a supply ramp guard |

## 3 Results

<!-- results begin -->
The table below, copied here by `make readme`, is the results table of the whole `signoff run signoff/pintail_bias.toml` of 2026-12-25, made by `make test`. In every bench pb_nmirror and pb_pmirror are simulated from their extracted layouts (capacitance only) and the other cells from their schematic netlists. The status column is the sign-off's own wording, which says on the schematic wherever any cell of the run is a schematic, and the source column names the view of each cell.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| ISNK0 to master ratio mismatch, 1 sigma | at most 1.5 | 0.60268 | % | tt, sigma of 30 samples | 0.60268 | 0.60268 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK1 to master ratio mismatch, 1 sigma | at most 1.5 | 0.56401 | % | tt, sigma of 30 samples | 0.56401 | 0.56401 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK2 to master ratio mismatch, 1 sigma | at most 1.5 | 0.58791 | % | tt, sigma of 30 samples | 0.58791 | 0.58791 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK3 to master ratio mismatch, 1 sigma | at most 1.5 | 0.64136 | % | tt, sigma of 30 samples | 0.64136 | 0.64136 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC0 to master ratio mismatch, 1 sigma | at most 1.5 | 0.76072 | % | tt, sigma of 30 samples | 0.76072 | 0.76072 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC1 to master ratio mismatch, 1 sigma | at most 1.5 | 0.76756 | % | tt, sigma of 30 samples | 0.76756 | 0.76756 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC2 to master ratio mismatch, 1 sigma | at most 1.5 | 0.71327 | % | tt, sigma of 30 samples | 0.71327 | 0.71327 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC3 to master ratio mismatch, 1 sigma | at most 1.5 | 0.83489 | % | tt, sigma of 30 samples | 0.83489 | 0.83489 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst sink current change, output swept 0.4 V to 1.4 V | at most 1 | 0.22235 | % | slow | 0.22235 | 0.22235 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current, 1.6 V to 1.98 V, -40 C to 125 C | at least 4, at most 25 | 6.9257 | uA | fast_highr temp=-40 | 6.9257 | 15.7 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current change, supply 1.6 V to 1.98 V | at most 2 | 1.7982 | % | slow_lowr temp=-40 | 1.0647 | 1.7982 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output-to-master ratio error, at READY rise and settled, typical | at most 2 | 0.32323 | % | tt temp=27 | 0.32323 | 0.32323 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output-to-master ratio error, at READY rise and settled | at most 4 | 2.3891 | % | slow_lowr temp=-40 | 0.16841 | 2.3891 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| PD release to every output within 1% of final and READY high | at most 3 | 2.7179 | us | slow temp=-40 | 1.5499 | 2.7179 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its final value when READY rises | at most 1 | 0.82478 | % | slow_lowr temp=125 | 0.014506 | 0.82478 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Power-down supply current | at most 1 | 0.07831 | uA | fast temp=125 | 0.07831 | 0.07831 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst bias line distance from its rail in power-down | at most 100 | 1.2848 | mV | fast_highr temp=125 | 0.022243 | 1.2848 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Supply current less delivered output currents | at most 90 | 57.085 | uA | tt temp=27 | 57.085 | 57.085 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current after slow and fast supply ramps | at least 4 | 7.0312 | uA | fast_highr temp=-40 tramp=1e-06 | 7.0312 | 15.497 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Start-up injector current after start, share of master | at most 0.2 | 0.00018892 | % | fast_highr temp=125 tramp=1e-06 | 1.4839e-09 | 0.00018892 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current peak-to-peak 2 us to 5 us after a supply step | at most 0.5 | 0.0011853 | % | slow | 0.00029104 | 0.0011853 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Model against extracted transistors, output current over -40 C to 125 C | at most 2 | 1.0063 | % | fast_highr | 0.88072 | 1.0063 | met on the schematic | Verilog-A model fitted at the corner, against extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK0 ratio mismatch, stretch | at most 0.7 | 0.60268 | % | tt, sigma of 30 samples | 0.60268 | 0.60268 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK1 ratio mismatch, stretch | at most 0.7 | 0.56401 | % | tt, sigma of 30 samples | 0.56401 | 0.56401 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK2 ratio mismatch, stretch | at most 0.7 | 0.58791 | % | tt, sigma of 30 samples | 0.58791 | 0.58791 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK3 ratio mismatch, stretch | at most 0.7 | 0.64136 | % | tt, sigma of 30 samples | 0.64136 | 0.64136 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC0 ratio mismatch, stretch | at most 0.7 | 0.76072 | % | tt, sigma of 30 samples | 0.76072 | 0.76072 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC1 ratio mismatch, stretch | at most 0.7 | 0.76756 | % | tt, sigma of 30 samples | 0.76756 | 0.76756 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC2 ratio mismatch, stretch | at most 0.7 | 0.71327 | % | tt, sigma of 30 samples | 0.71327 | 0.71327 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC3 ratio mismatch, stretch | at most 0.7 | 0.83489 | % | tt, sigma of 30 samples | 0.83489 | 0.83489 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| Reference device gm*R change from its 27 C value, -40 C to 125 C | at most 10 | 3.6706 | % | tt | 3.6706 | 3.6706 | met on the schematic (stretch) | schematic core, fitted into the Verilog-A model |
| Lowest sink pin voltage with its next-stage load, settled | at least 0.4 | 0.73125 | V | slow_lowr temp=-40 | 0.73125 | 1.5074 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Least source pin distance below VDD with its next-stage load, settled | at least 0.4 | 0.81492 | V | slow_lowr temp=125 | 0.81492 | 1.2816 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst source current change, output swept VDD - 1.4 V to VDD - 0.4 V | at most 1 | 0.60037 | % | slow_lowr temp=-40 | 0.20593 | 0.60037 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst sink current change, output swept 0.4 V to 1.4 V, every corner | at most 1 | 0.24956 | % | slow_lowr temp=125 | 0.17252 | 0.24956 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Least VSD - VSDsat of MP2 in the core, supply 1.6 V to 1.98 V | at least 0.1 | 0.5727 | V | slow_lowr temp=125 | 0.5727 | 0.76317 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Least VDS - VDSsat of MN3 in the core, supply 1.6 V to 1.98 V | at least 0.1 | 0.19729 | V | slow_lowr temp=-40 | 0.19729 | 0.37658 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| READY fall after PD rises | at most 100 | 5.7963 | ns | slow_lowr temp=125 | 2.2128 | 5.7963 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its settled value when READY rises after a supply ramp | at most 1 | 0.023178 | % | tt temp=-40 tramp=0.001 | 0.0001752 | 0.023178 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance when READY rises after a supply ramp from its value settled at that supply | at most 1 | 0.023178 | % | tt temp=-40 tramp=0.001 | 0.00017487 | 0.023178 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its final value when READY rises, every one of 30 mismatch samples | at most 1 | 0.9847 | % | slow_lowr sample 30 | 0.0090827 | 0.9847 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Reference device gm*RS change from its 27 C value, -40 C to 125 C, every corner | at most 10 | 4.4725 | % | fast | 2.9978 | 4.4725 | met on the schematic | schematic core, fitted into the Verilog-A model |
| ISNK0 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.78054 | % | slow, sigma of 30 samples | 0.78054 | 0.78054 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK1 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.73693 | % | slow, sigma of 30 samples | 0.73693 | 0.73693 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK2 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.76604 | % | slow, sigma of 30 samples | 0.76604 | 0.76604 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK3 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.83583 | % | slow, sigma of 30 samples | 0.83583 | 0.83583 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC0 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 1.0024 | % | slow, sigma of 30 samples | 1.0024 | 1.0024 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC1 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 1.0132 | % | slow, sigma of 30 samples | 1.0132 | 1.0132 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC2 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.94322 | % | slow, sigma of 30 samples | 0.94322 | 0.94322 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC3 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 1.0996 | % | slow, sigma of 30 samples | 1.0996 | 1.0996 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |

The next table comes from the run of `signoff/pb_nmirror.toml` in the same `make test`, on the extracted layout of pb_nmirror alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Worst sink and monitor current against the input, settled | at most 1 | 0.2457 | % | fast | 0.016578 | 0.2457 | met | extracted layout |

The next table comes from the run of `signoff/pb_pmirror.toml` in the same `make test`, on the extracted layout of pb_pmirror alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Worst source and monitor current against the input, settled | at most 1 | 0.22087 | % | slow | 0.021192 | 0.22087 | met | extracted layout |
<!-- results end -->

## 4 Behavioural model

`model/pintail_bias.va` is a Verilog-A model of the whole macro for OpenVAF, with the pins of
section 1. It writes the master as the beta-multiplier law, gm RS of the reference device MN1
squared over twice its beta and RS squared, with RS and gm RS quadratic in temperature and
beta following a mobility exponent. The master follows the supply on a line whose slope moves
with temperature, and falls below a knee near vdd_min as 1 - exp(-exp((VDD - vdd_min) /
vdd_width)). Each output copies the master at its own ratio, with a temperature slope, a
supply slope of its side, a slope against the output voltage and a tanh knee at the
compliance limit. The sinks and the sources wake on states of their own, each a first-order
state with a slew limit whose output turns on in two stages: a first share rises as the state
crosses a band, and the rest follows a power of the state above it. This holds the sources
off for about 0.7 us after the sinks start. READY drives VDD times a logistic of a third
state, a first-order timer that passes its trip at the READY time, so it settles rail to
rail. The model is continuous in time and uses no event, timer function or delay.

The model bench (`model` in `signoff/pintail_bias.toml`, script `model/bench.tcl`, decks in
`benches/model/`) fits the model at each corner from runs made there. The core alone, with
the mirror inputs held at the voltages that the mirrors give, yields RS, gm RS and beta. The
drawn mirrors alone, extracted and fed with the core's currents, yield each output's ratio,
its temperature slope, its slope and its knee. A supply sweep of the macro from 0.9 V to
1.98 V at -40 C, 27 C and 125 C yields the master's line and knee and each side's supply
slope. A PD release of the macro yields each side's times to 10% through 90% of its final
current and to its 1% band, the READY time and rise, and the supply currents.

The bench then compiles the model, simulates it under the same conditions as the macro, and
prints the figures below. Nothing is kept between corners or runs.

| Figure | Compares | Row |
|---|---|---|
| model_err_pct | worst output error from -40 C to 125 C in 5 C steps | model_agreement, 2% |
| model_supply_err_pct | worst output error from 1.6 V to 1.98 V at -40 C, 27 C and 125 C | model_supply_agreement, 2% |
| model_wake_err_pct | worst output current error from PD release, share of final current | model_wake_agreement, 10% |
| model_ready_high_pct | model's settled READY level, share of VDD | model_ready_high, 95% or more |
| gmr_drift_pct | change of the fitted gm RS from its 27 C value | gmr_drift, gmr_drift_all |

The bench also prints the macro's and the model's READY rise time and level, the times of
each side, and every fitted parameter. Each run writes its fit as a card, and `make cards` runs
the bench at every corner, copies the cards into `model/card_CORNER.spice` and writes the tt
card into the module's parameter defaults with `model/defaults.tcl`. `make model-check` runs
`model/check.spice`, which asserts the master, the ratios, the output and supply slopes,
power-down, the wake-up order and READY of the module at those defaults, and exits non-zero
when a figure is off. A test holds the defaults equal to the tt card.

The macro holds no logic, so it has no logic bench, no Liberty and no OpenROAD flow. The rows
of the top bench stand in for logic and arcs in the sign-off configuration.

## 5 Build and sign-off

Two commands build and check the macro.

```
make         # netlists, layouts, the compiled model, and the top bench at typical, 27 C
make test    # measurement tests, the model check, then the whole signoff run on every configuration
```

The project needs the sky130A kit under `PDK_ROOT`, xschem, ngspice, Magic, netgen, KLayout
with its Python module, OpenVAF, tclsh, gnuplot and the sign-off command `signoff`, which
judges every row of the specification over the corners. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which is the one list of what is not met.

`make test` runs three configurations. `signoff/pintail_bias.toml` holds the macro's rows, from
the benches top, master, compliance, mismatch, startup, loop (a supply step), loop_gain (the
core's loop broken at MP2's drains, `benches/loop_gain.tcl`), supply (late PD release, dip and
plateau of the supply) and model, and
`signoff/pb_nmirror.toml` and `signoff/pb_pmirror.toml` each check one drawn mirror (DRC with
the KLayout deck and Magic, LVS with netgen, extraction and a block bench). Corner sets are
make targets (`make typical`, `slow`, `fast`, `crossings`, `mc`, `temp`), each a `signoff sim`
of the benches at those corners. `make layout` draws both mirrors under `build/layout/`, and
`make pictures` draws the layout pictures in `doc/layout/` from them. `make sweep` runs the
master bench at the slow, fast and crossing corners, and `make crossings-run` runs each
block's shortest bench at the crossings, outside the sign-off. `make datasheet` runs the
benches of the datasheet's typical curves under `build/datasheet/` and draws the curves in
`doc/` with gnuplot. `make cards` refits the model at every corner and rewrites its cards and
defaults. `make readme` copies the results tables of the last whole run into section 3 and into
the datasheet. `make release` runs every configuration with `--release`.

`.ci/run` installs the Debian packages it needs, fails with a message where a tool of the
machine is missing, and runs `make test`. On a clean clone with an empty HOME on 8 cores its
`make test` took 88 s, in the run whose tables stand in section 3, and every configuration
ended in SIGNOFF PASS.

<!-- release begin -->
`make release` was not run on this revision. Its bars leave nothing open, and eight items
stand in `signoff/pending`.
<!-- release end -->

## 6 Status

pb_nmirror and pb_pmirror are drawn and extracted, and the other four cells are schematics.
In the run of section 3 every binding row of the specification is met. PBIAS is fed by two
cascoded outputs of pb_nmirror in place of the core's MN3, so the settled systematic error of
every output is at most 0.25% (row systematic, fast, 125 C), where the sources read up to
2.39% low when cold before. Both mirrors return their sources through a strap to one stack at
the row centre, with drops that differ by under 3 uV between units, two cuts on every
current-path via and a shield between every two tracks. READY is held by a level guard on a
replica of the tallest branch. The core's loop gain is at most 0.365 (row loop_gain), and the
master is 10.07 uA at tt, 27 C (row master_nominal). The Verilog-A model agrees with the
macro within 1.01% over temperature and 1.14% over supply at every corner, and its READY
settles rail to rail.

Eight items stand in `signoff/pending`, each with its figure and the notes that hold the
attempts, so each configuration ends in SIGNOFF OPEN. The guard misses three rows of the
supply events: READY falls 4.29 us after an output leaves its band in a dip at tt, 125 C
(supply_dip, 2 us), rises 3.67% off after the dip at fast, -40 C (supply_ready_dip, 1%), and
its falling trip lies 44 mV to 106 mV below the need. On 10 ms and 50 ms ramps READY rises
during the ramp with the outputs settled there, but up to 10.8% from their value at the end
of the ramp (startup_ready_slow, 1%), which no READY that rises before the ramp ends can meet.
A 1 V step in 10 ns on one output kicks the other outputs of its mirror by up to 3.65% in
pb_nmirror and 1.30% in pb_pmirror (rows nmirror_kick and pmirror_kick, 1%). The model's
wake-up misses the sinks' start-up spike at fast_highr by 10.99% against 10%.

The least margins of the met rows are the wake-up at slow, -40 C (2.85 us against 3 us), the
PBIAS feed cascode's headroom at slow_lowr, -40 C (0.109 V against 0.1 V) and the supply
events' READY error after a late PD release at tt, 125 C (0.91% against 1%). The core moves
the master by at most 1.80% from 1.6 V to 1.98 V against 2%, short of the 1.5% design
target, and the source stretch rows of mismatch miss 0.7% at tt with 0.81% to 0.90%.

Every planted fault but one is caught in the run of section 3. The low-threshold reference
units MN2 raise the master about 55% at slow, -40 C, where the level guard then holds READY
low at 1.6 V, so the model bench cannot fit at slow and slow_lowr and the fault's rerun of row
gmr_drift_all counts no catch, although gm RS drifts 10.56% to 11.49% at tt, fast and
fast_highr. The same slip is caught by row master_nominal (16.1 uA), and the fault stands in
`signoff/pending`. A sign slip of the model's resistor coefficient fails model_agreement, PMOS
cascodes 4 um wide fail source_compliance, a missing cascode gate via fails lvs, the order
ABCDEF ABCDEF fails the column order check, and a missing via at the top of RC in pb_pmirror
fails lvs.
`doc/datasheet.rst` is the datasheet, and `doc/notes/` holds each design failure with its
cause and fix.

## 7 Files

The folders hold one view each.

| Path | Holds |
|---|---|
| `xschem/` | leaf schematics, the two mirror sheets written by `mirror_schematics.tcl` from `mirror_sizes.tcl` |
| `layout/` | Magic Tcl scripts that draw both mirrors under `build/layout/`, and the column order check `order.tcl` |
| `spice/` | hand-written top cell |
| `model/` | Verilog-A model, its check deck, and the model bench's script and fits |
| `benches/` | ngspice decks, their loads, the Tcl figures they print, and the model bench's decks in `benches/model/` |
| `signoff/` | sign-off configurations of the macro and of each drawn mirror, the copied locked limits, the pending list |
| `tests/` | measurement tests, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet with its curves and their plot script, design review table, layout pictures in `doc/layout/`, and `doc/notes/` with each design failure |
