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
| `pb_ready` | MIM timer with a trip level set by a resistor copy of the master, a level guard fed by the MONP monitor unit, a falling-edge detector, a rising-edge hold of the timer and a post-dip latch |

## 3 Results

<!-- results begin -->
The table below, copied here by `make readme`, is the results table of the whole `signoff run signoff/pintail_bias.toml` of 2026-12-25, made by `make test`. In every bench pb_nmirror and pb_pmirror are simulated from their extracted layouts (capacitance only) and the other cells from their schematic netlists. The status column is the sign-off's own wording, which says on the schematic wherever any cell of the run is a schematic, and the source column names the view of each cell.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| ISNK0 to master ratio mismatch, 1 sigma | at most 1.5 | 0.64534 | % | tt, sigma of 30 samples | 0.64534 | 0.64534 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK1 to master ratio mismatch, 1 sigma | at most 1.5 | 0.63665 | % | tt, sigma of 30 samples | 0.63665 | 0.63665 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK2 to master ratio mismatch, 1 sigma | at most 1.5 | 0.7156 | % | tt, sigma of 30 samples | 0.7156 | 0.7156 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK3 to master ratio mismatch, 1 sigma | at most 1.5 | 0.65642 | % | tt, sigma of 30 samples | 0.65642 | 0.65642 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC0 to master ratio mismatch, 1 sigma | at most 1.5 | 0.8959 | % | tt, sigma of 30 samples | 0.8959 | 0.8959 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC1 to master ratio mismatch, 1 sigma | at most 1.5 | 0.85128 | % | tt, sigma of 30 samples | 0.85128 | 0.85128 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC2 to master ratio mismatch, 1 sigma | at most 1.5 | 0.86512 | % | tt, sigma of 30 samples | 0.86512 | 0.86512 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC3 to master ratio mismatch, 1 sigma | at most 1.5 | 0.80613 | % | tt, sigma of 30 samples | 0.80613 | 0.80613 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst sink current change, output swept 0.4 V to 1.4 V | at most 1 | 0.22208 | % | slow | 0.22208 | 0.22208 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current, 1.6 V to 1.98 V, -40 C to 125 C | at least 4, at most 25 | 6.9257 | uA | fast_highr temp=-40 | 6.9257 | 15.7 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current change, supply 1.6 V to 1.98 V | at most 2 | 1.7984 | % | slow_lowr temp=-40 | 1.0647 | 1.7984 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output-to-master ratio error, at READY rise and settled, typical | at most 2 | 0.16283 | % | tt temp=27 | 0.16283 | 0.16283 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output-to-master ratio error, at READY rise and settled | at most 4 | 0.37005 | % | slow_lowr temp=27 | 0.11802 | 0.37005 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| PD release to every output within 1% of final and READY high | at most 3 | 2.8507 | us | slow temp=-40 | 1.7174 | 2.8507 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its final value when READY rises | at most 1 | 0.38562 | % | slow_lowr temp=125 | 0.011545 | 0.38562 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Power-down supply current | at most 1 | 0.10627 | uA | fast temp=125 | 0.10627 | 0.10627 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst bias line distance from its rail in power-down | at most 100 | 1.2849 | mV | fast_highr temp=125 | 0.022846 | 1.2849 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Supply current less delivered output currents | at most 90 | 71.275 | uA | tt temp=27 | 71.275 | 71.275 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current after slow and fast supply ramps | at least 4 | 7.0312 | uA | fast_highr temp=-40 tramp=1e-06 | 7.0312 | 15.497 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Start-up injector current after start, share of master | at most 0.2 | 0.00018892 | % | fast_highr temp=125 tramp=1e-06 | 1.4839e-09 | 0.00018892 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current peak-to-peak 2 us to 5 us after a supply step | at most 0.5 | 0.001022 | % | slow | 0.00023964 | 0.001022 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Model against extracted transistors, output current over -40 C to 125 C | at most 2 | 1.0063 | % | fast_highr | 0.91203 | 1.0063 | met on the schematic | Verilog-A model fitted at the corner, against extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK0 ratio mismatch, stretch | at most 0.7 | 0.64534 | % | tt, sigma of 30 samples | 0.64534 | 0.64534 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK1 ratio mismatch, stretch | at most 0.7 | 0.63665 | % | tt, sigma of 30 samples | 0.63665 | 0.63665 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK2 ratio mismatch, stretch | at most 0.7 | 0.7156 | % | tt, sigma of 30 samples | 0.7156 | 0.7156 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK3 ratio mismatch, stretch | at most 0.7 | 0.65642 | % | tt, sigma of 30 samples | 0.65642 | 0.65642 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC0 ratio mismatch, stretch | at most 0.7 | 0.8959 | % | tt, sigma of 30 samples | 0.8959 | 0.8959 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC1 ratio mismatch, stretch | at most 0.7 | 0.85128 | % | tt, sigma of 30 samples | 0.85128 | 0.85128 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC2 ratio mismatch, stretch | at most 0.7 | 0.86512 | % | tt, sigma of 30 samples | 0.86512 | 0.86512 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC3 ratio mismatch, stretch | at most 0.7 | 0.80613 | % | tt, sigma of 30 samples | 0.80613 | 0.80613 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| Reference device gm*R change from its 27 C value, -40 C to 125 C | at most 10 | 3.6706 | % | tt | 3.6706 | 3.6706 | met on the schematic (stretch) | schematic core, fitted into the Verilog-A model |
| Lowest sink pin voltage with its next-stage load, settled | at least 0.4 | 0.73125 | V | slow_lowr temp=-40 | 0.73125 | 1.5074 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Least source pin distance below VDD with its next-stage load, settled | at least 0.4 | 0.81363 | V | slow_lowr temp=125 | 0.81363 | 1.2824 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst source current change, output swept VDD - 1.4 V to VDD - 0.4 V | at most 1 | 0.44542 | % | slow temp=-40 | 0.25914 | 0.44542 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst sink current change, output swept 0.4 V to 1.4 V, every corner | at most 1 | 0.2491 | % | slow_lowr temp=125 | 0.17215 | 0.2491 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Least VSD - VSDsat of MP2 in the core, supply 1.6 V to 1.98 V | at least 0.1 | 0.57268 | V | slow_lowr temp=125 | 0.57268 | 0.76316 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Least VDS - VDSsat of the PBIAS feed cascode in pb_nmirror, supply 1.6 V to 1.98 V | at least 0.1 | 0.10931 | V | slow_lowr temp=-40 | 0.10931 | 0.28652 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst settled output-to-master ratio error, no mismatch | at most 1 | 0.25491 | % | fast temp=125 | 0.11599 | 0.25491 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| READY fall after PD rises | at most 100 | 5.932 | ns | slow_lowr temp=125 | 2.3119 | 5.932 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its settled value when READY rises after a supply ramp | at most 1 | 0.082365 | % | fast temp=-40 tramp=0.001 | 0.00063138 | 0.082365 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its settled value when READY rises after a 10 ms or 50 ms supply ramp | at most 1 | 10.827 | % | fast temp=-40 tramp=0.05 | 1.2697e-05 | 10.827 | missed on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance when READY rises after a supply ramp from its value settled at that supply | at most 1 | 0.082365 | % | fast temp=-40 tramp=0.001 | 1.2603e-05 | 0.082365 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its final value when READY rises, every one of 30 mismatch samples | at most 1 | 0.55103 | % | slow_lowr sample 18 | 0.0051275 | 0.55103 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Largest core loop gain over frequency, loop broken at MP2's drains | at most 0.9 | 0.36456 |  | slow_lowr temp=125 | 0.30324 | 0.36456 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current at typical, 1.8 V, 27 C, within 5% of 10 uA | at least 9.5, at most 10.5 | 10.069 | uA | tt | 10.069 | 10.069 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Output distance from its final value when READY rises, mean plus three sigma of 30 mismatch samples | at most 1 | 0.62658 | % | slow_lowr, 3sigma of 30 samples | -0.0083294 | 0.62658 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Output distance from its final value when READY rises, mean of 30 mismatch samples | at most 1 | 0.36127 | % | slow_lowr, mean of 30 samples | 0.019923 | 0.36127 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Output distance from its final value when READY rises, sigma of 30 mismatch samples | at most 1 | 0.088436 | % | slow_lowr, sigma of 30 samples | 0.0094175 | 0.088436 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance at any READY rise under supply events from its value settled at the supply then | at most 1 | 0.90816 | % | tt case=3 temp=125 | 0.00010598 | 0.90816 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance at the READY rise after a supply dip to 1.2 V from its value settled at full supply | at most 1 | 3.6654 | % | fast case=4 temp=-40 | 0.012457 | 3.6654 | missed on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Time READY stays high once an output leaves its 1% band in a supply dip to 1.2 V | at most 2 | 4.2945 | us | tt case=4 temp=125 | 0.31797 | 4.2945 | missed on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Highest READY level during a 100 us plateau at 1.3 V on power-up, share of the supply | at most 10 | 0.0013788 | % | fast case=5 temp=125 | 1.4284e-06 | 0.0013788 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Reference device gm*RS change from its 27 C value, -40 C to 125 C, every corner | at most 10 | 4.4725 | % | fast | 2.9978 | 4.4725 | met on the schematic | schematic core, fitted into the Verilog-A model |
| ISNK0 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.84144 | % | slow, sigma of 30 samples | 0.84144 | 0.84144 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK1 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.82953 | % | slow, sigma of 30 samples | 0.82953 | 0.82953 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK2 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.92992 | % | slow, sigma of 30 samples | 0.92992 | 0.92992 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK3 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.85351 | % | slow, sigma of 30 samples | 0.85351 | 0.85351 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC0 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 1.1677 | % | slow, sigma of 30 samples | 1.1677 | 1.1677 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC1 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 1.1122 | % | slow, sigma of 30 samples | 1.1122 | 1.1122 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC2 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 1.131 | % | slow, sigma of 30 samples | 1.131 | 1.131 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC3 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 1.0583 | % | slow, sigma of 30 samples | 1.0583 | 1.0583 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Model against transistors, output current over supply 1.6 V to 1.98 V at -40 C, 27 C and 125 C | at most 2 | 1.1382 | % | slow_lowr | 0.91408 | 1.1382 | met on the schematic | Verilog-A model fitted at the corner, against extracted mirrors, schematic core, start-up, clamp and READY |
| Model against transistors, worst output current error from PD release, share of final current | at most 10 | 10.995 | % | fast_highr | 7.5076 | 10.995 | missed on the schematic | Verilog-A model fitted at the corner, against extracted mirrors, schematic core, start-up, clamp and READY |
| Model READY settled high level, share of VDD | at least 95 | 99.993 | % | slow_lowr | 99.993 | 99.998 | met on the schematic | Verilog-A model fitted at the corner from extracted mirrors, schematic core, start-up, clamp and READY |

The next table comes from the run of `signoff/pb_nmirror.toml` in the same `make test`, on the extracted layout of pb_nmirror alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Worst sink and monitor current against the input, settled | at most 1 | 0.24566 | % | fast | 0.08946 | 0.24566 | met | extracted layout |
| Worst transient error of the other outputs while one output steps 1 V in 10 ns | at most 1 | 3.6453 | % | slow | 2.9341 | 3.6453 | missed | extracted layout |
| Largest difference of the source drops to the star point, 25 uA a half | at most 10 | 2.909 | uV | tt | 2.909 | 2.909 | met | drawn layout, its widths and the kit's sheet and cut resistances |

The next table comes from the run of `signoff/pb_pmirror.toml` in the same `make test`, on the extracted layout of pb_pmirror alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Worst source and monitor current against the input, settled | at most 1 | 0.082477 | % | slow | 0.0086001 | 0.082477 | met | extracted layout |
| Worst transient error of the other outputs while one output steps 1 V in 10 ns | at most 1 | 1.2955 | % | slow | 0.90191 | 1.2955 | missed | extracted layout |
| Largest difference of the source drops to the star point, 25 uA a half | at most 10 | 1.557 | uV | tt | 1.557 | 1.557 | met | drawn layout, its widths and the kit's sheet and cut resistances |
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
core's loop broken at MP2's drains, `benches/loop_gain.tcl`), supply (sixteen supply events,
one a run, judged against each output's band, and the slow triangle that gives the need) and
model, and
`signoff/pb_nmirror.toml` and `signoff/pb_pmirror.toml` each check one drawn mirror (DRC with
the KLayout deck and Magic, LVS with netgen, extraction and a block bench). Corner sets are
make targets (`make typical`, `slow`, `fast`, `crossings`, `mc`, `temp`), each a `signoff sim`
of the benches at those corners. `make layout` draws both mirrors under `build/layout/`, and
`make pictures` draws the layout pictures in `doc/layout/` from them. `make sweep` runs the
master bench at the slow, fast and crossing corners, and `make crossings-run` runs each
block's shortest bench at the crossings, outside the sign-off. `make trips` runs the slow
triangle of the supply bench over 30 mismatch samples at slow, slow_lowr and fast, -40 C and
125 C, and judges the READY guard's trips against the window from the need to 1.6 V by the rows
of `benches/trips.toml`, outside the sign-off, since its 180 runs do not fit in CI. `make datasheet` runs the
benches of the datasheet's typical curves under `build/datasheet/` and draws the curves in
`doc/` with gnuplot. `make cards` refits the model at every corner and rewrites its cards and
defaults. `make readme` copies the results tables of the last whole run into section 3 and into
the datasheet. `make release` runs every configuration with `--release`.

`.ci/run` installs the Debian packages it needs, fails with a message where a tool of the
machine is missing, and runs `make test`. On a clean clone with an empty HOME on 8 cores its
`make test` took 376 s and the whole `.ci/run` 6 min 16 s, in the run whose tables stand in
section 3. Every configuration ended in SIGNOFF OPEN, with exactly the items of
`signoff/pending` open, and the measurement tests gave 313 passed, 0 failed.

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
fast_highr in that rerun. The same slip is caught by row master_nominal, 16.1 uA in the rerun
of the fault reference_units_lvt_nominal, and the fault stands in `signoff/pending`. A sign slip of the model's resistor coefficient fails model_agreement, PMOS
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
