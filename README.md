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
| PD | input | CMOS, VDD | high powers down, for 0.15 us or more from each rise |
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
| `pb_clamp` | PD gate with a power-down hold from every PD rise, and the clamps of NG, PG, NBIAS and PBIAS |
| `pb_ready` | MIM timer with a trip level set by a resistor copy of the master, a level guard fed by the MONP monitor unit, a falling-edge detector, a rising-edge hold of the timer and a post-dip latch |

## 3 Results

<!-- results begin -->
The table below, copied here by `make readme`, is the results table of the whole `signoff run signoff/pintail_bias.toml` of 2026-12-26, made by `make test`. In every bench pb_nmirror and pb_pmirror are simulated from their extracted layouts (capacitance only) and the other cells from their schematic netlists. The status column is the sign-off's own wording, which says on the schematic wherever any cell of the run is a schematic, and the source column names the view of each cell.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| ISNK0 to master ratio mismatch, 1 sigma | at most 1.5 | 0.59624 | % | tt, sigma of 30 samples | 0.59624 | 0.59624 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK1 to master ratio mismatch, 1 sigma | at most 1.5 | 0.60365 | % | tt, sigma of 30 samples | 0.60365 | 0.60365 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK2 to master ratio mismatch, 1 sigma | at most 1.5 | 0.6698 | % | tt, sigma of 30 samples | 0.6698 | 0.6698 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK3 to master ratio mismatch, 1 sigma | at most 1.5 | 0.61922 | % | tt, sigma of 30 samples | 0.61922 | 0.61922 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC0 to master ratio mismatch, 1 sigma | at most 1.5 | 0.68844 | % | tt, sigma of 30 samples | 0.68844 | 0.68844 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC1 to master ratio mismatch, 1 sigma | at most 1.5 | 0.77725 | % | tt, sigma of 30 samples | 0.77725 | 0.77725 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC2 to master ratio mismatch, 1 sigma | at most 1.5 | 0.64156 | % | tt, sigma of 30 samples | 0.64156 | 0.64156 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC3 to master ratio mismatch, 1 sigma | at most 1.5 | 0.70145 | % | tt, sigma of 30 samples | 0.70145 | 0.70145 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst sink current change, output swept 0.4 V to 1.4 V | at most 1 | 0.22266 | % | slow | 0.22266 | 0.22266 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current, 1.6 V to 1.98 V, -40 C to 125 C | at least 4, at most 25 | 6.9445 | uA | fast_highr temp=-40 | 6.9445 | 15.462 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current change, supply 1.6 V to 1.98 V | at most 2 | 1.6984 | % | slow temp=-40 | 1.1598 | 1.6984 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output-to-master ratio error, at READY rise and settled, typical | at most 2 | 0.30851 | % | tt temp=27 | 0.30851 | 0.30851 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output-to-master ratio error, at READY rise and settled | at most 4 | 0.72582 | % | fast temp=27 | 0.12138 | 0.72582 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| PD release to every output within 1% of final and READY high | at most 3 | 2.6125 | us | slow temp=-40 | 1.4176 | 2.6125 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its final value when READY rises | at most 1 | 0.56953 | % | fast temp=27 | 0.00835 | 0.56953 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Power-down supply current | at most 1 | 0.12349 | uA | fast temp=125 | 0.12349 | 0.12349 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst bias line distance from its rail in power-down | at most 100 | 1.2849 | mV | fast_highr temp=125 | 0.022784 | 1.2849 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Supply current less delivered output currents | at most 90 | 73.658 | uA | tt temp=27 | 73.658 | 73.658 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current after slow and fast supply ramps | at least 4 | 7.0552 | uA | fast_highr temp=-40 tramp=1e-06 | 7.0552 | 15.24 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Start-up injector current after start, share of master | at most 0.2 | 0.00019753 | % | fast_highr temp=125 tramp=1e-06 | 1.6575e-09 | 0.00019753 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current peak-to-peak 2 us to 5 us after a supply step | at most 0.5 | 0.01435 | % | fast_highr | 0.0053623 | 0.01435 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Model against extracted transistors, output current over -40 C to 125 C | at most 2 | 1.1169 | % | fast_highr | 1.0232 | 1.1169 | met on the schematic | Verilog-A model fitted at the corner, against extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK0 ratio mismatch, stretch | at most 0.7 | 0.59624 | % | tt, sigma of 30 samples | 0.59624 | 0.59624 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK1 ratio mismatch, stretch | at most 0.7 | 0.60365 | % | tt, sigma of 30 samples | 0.60365 | 0.60365 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK2 ratio mismatch, stretch | at most 0.7 | 0.6698 | % | tt, sigma of 30 samples | 0.6698 | 0.6698 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK3 ratio mismatch, stretch | at most 0.7 | 0.61922 | % | tt, sigma of 30 samples | 0.61922 | 0.61922 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC0 ratio mismatch, stretch | at most 0.7 | 0.68844 | % | tt, sigma of 30 samples | 0.68844 | 0.68844 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC1 ratio mismatch, stretch | at most 0.7 | 0.77725 | % | tt, sigma of 30 samples | 0.77725 | 0.77725 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC2 ratio mismatch, stretch | at most 0.7 | 0.64156 | % | tt, sigma of 30 samples | 0.64156 | 0.64156 | met on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC3 ratio mismatch, stretch | at most 0.7 | 0.70145 | % | tt, sigma of 30 samples | 0.70145 | 0.70145 | missed on the schematic (stretch) | extracted mirrors, schematic core, start-up, clamp and READY |
| Reference device gm*R change from its 27 C value, -40 C to 125 C | at most 10 | 3.7038 | % | tt | 3.7038 | 3.7038 | met on the schematic (stretch) | schematic core, fitted into the Verilog-A model |
| Lowest sink pin voltage with its next-stage load, settled | at least 0.4 | 0.73231 | V | slow_lowr temp=-40 | 0.73231 | 1.5071 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Least source pin distance below VDD with its next-stage load, settled | at least 0.4 | 0.81605 | V | slow_lowr temp=125 | 0.81605 | 1.2821 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst source current change, output swept VDD - 1.4 V to VDD - 0.4 V | at most 1 | 0.44827 | % | slow temp=-40 | 0.25937 | 0.44827 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst sink current change, output swept 0.4 V to 1.4 V, every corner | at most 1 | 0.25137 | % | slow_lowr temp=125 | 0.17203 | 0.25137 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Least VSD - VSDsat of MP2 in the core, supply 1.6 V to 1.98 V | at least 0.1 | 0.29712 | V | slow_lowr temp=125 | 0.29712 | 0.60901 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Least VDS - VDSsat of the PBIAS feed cascode in pb_nmirror, supply 1.6 V to 1.98 V | at least 0.1 | 0.11092 | V | slow_lowr temp=-40 | 0.11092 | 0.28626 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst settled output-to-master ratio error, no mismatch | at most 1 | 0.31061 | % | slow_lowr temp=125 | 0.11302 | 0.31061 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| READY fall after PD rises | at most 100 | 5.6284 | ns | slow temp=125 | 2.2756 | 5.6284 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its settled value when READY rises after a 1 us supply ramp | at most 1 | 0.40847 | % | slow_lowr temp=125 tramp=1e-06 | 0.00077896 | 0.40847 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its settled value when READY rises after a 1 ms, 10 ms or 50 ms supply ramp | at most 1 | 2.1987 | % | fast_highr temp=-40 tramp=0.05 | 0.17404 | 2.1987 | missed on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance when READY rises after a supply ramp from its value settled at that supply | at most 1 | 0.40847 | % | slow_lowr temp=125 tramp=1e-06 | 0.00023932 | 0.40847 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its final value when READY rises, every one of 30 mismatch samples | at most 1 | 0.37503 | % | slow_lowr sample 9 | 0.0061572 | 0.37503 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Largest core loop gain over frequency, loop broken at MP2's drains | at most 0.9 | 0.36219 |  | slow_lowr temp=125 | 0.29895 | 0.36219 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Master current at typical, 1.8 V, 27 C, within 5% of 10 uA | at least 9.5, at most 10.5 | 10.005 | uA | tt | 10.005 | 10.005 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Output distance from its final value when READY rises, mean plus three sigma of 30 mismatch samples | at most 1 | 0.39544 | % | slow_lowr, 3sigma of 30 samples | -0.010277 | 0.39544 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Output distance from its final value when READY rises, mean of 30 mismatch samples | at most 1 | 0.3239 | % | slow_lowr, mean of 30 samples | 0.013812 | 0.3239 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Output distance from its final value when READY rises, sigma of 30 mismatch samples | at most 1 | 0.023846 | % | slow_lowr, sigma of 30 samples | 0.0080295 | 0.023846 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its band at any READY rise after a release, a plateau, a slow ramp or under ripple | at most 1 | 0.68453 | % | slow case=15 temp=125 | 0.014753 | 0.68453 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its band at any READY rise in supply dips, a PD pulse and a sag | at most 1 | 0.67673 | % | slow case=13 temp=125 | 0.0085647 | 0.67673 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Longest time READY stays high with an output out of its band, every supply event | at most 2 | 0.906 | us | slow case=7 temp=125 | 0 | 0.906 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Highest READY level during a 100 us plateau at 1.3 V on power-up, share of the supply | at most 10 | 0.0013792 | % | fast case=5 temp=125 | 1.4335e-06 | 0.0013792 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| READY rise after the later of PD release and the supply reaching its final value | at most 5 | 3.904 | us | fast_highr case=8 temp=125 | 0 | 3.904 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Lowest READY level under a 50 mV, 1 MHz supply ripple once READY is high, share of the supply | at least 90 | 99.898 | % | slow_lowr case=16 temp=125 | 99.898 | 99.965 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Supply where the first output falls 1% below its value at 1.6 V, falling at 0.04 V/ms | at most 1.5 | 1.4714 | V | slow_lowr case=6 temp=-40 | 1.39 | 1.4714 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Reference device gm*RS change from its 27 C value, -40 C to 125 C, every corner | at most 10 | 4.5446 | % | fast | 3.0066 | 4.5446 | met on the schematic | schematic core, fitted into the Verilog-A model |
| ISNK0 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.83649 | % | slow, sigma of 30 samples | 0.83649 | 0.83649 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK1 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.82931 | % | slow, sigma of 30 samples | 0.82931 | 0.82931 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK2 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.92762 | % | slow, sigma of 30 samples | 0.92762 | 0.92762 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISNK3 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.85954 | % | slow, sigma of 30 samples | 0.85954 | 0.85954 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC0 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.93493 | % | slow, sigma of 30 samples | 0.93493 | 0.93493 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC1 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 1.0472 | % | slow, sigma of 30 samples | 1.0472 | 1.0472 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC2 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.86791 | % | slow, sigma of 30 samples | 0.86791 | 0.86791 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| ISRC3 to master ratio mismatch, 1 sigma, slow -40 C | at most 1.5 | 0.94706 | % | slow, sigma of 30 samples | 0.94706 | 0.94706 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Model against transistors, output current over supply 1.6 V to 1.98 V at -40 C, 27 C and 125 C | at most 2 | 1.1229 | % | fast_highr | 1.0396 | 1.1229 | met on the schematic | Verilog-A model fitted at the corner, against extracted mirrors, schematic core, start-up, clamp and READY |
| Model against transistors, worst output current error from PD release, share of final current | at most 10 | 88.88 | % | fast_highr | 3.1137 | 88.88 | missed on the schematic | Verilog-A model fitted at the corner, against extracted mirrors, schematic core, start-up, clamp and READY |
| Model READY settled high level, share of VDD | at least 95 | 99.993 | % | slow_lowr | 99.993 | 99.997 | met on the schematic | Verilog-A model fitted at the corner from extracted mirrors, schematic core, start-up, clamp and READY |
| PD release to every output within 1% of final and READY high, after a PD pulse of 10 ns to 1 us | at most 3 | 2.7346 | us | slow temp=-40 vdd=1.6 width=2e-08 | 1.3799 | 2.7346 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |
| Worst output distance from its final value when READY rises after a PD pulse of 10 ns to 1 us | at most 1 | 0.68351 | % | fast temp=-40 vdd=1.98 width=1e-08 | 0.0053471 | 0.68351 | met on the schematic | extracted mirrors, schematic core, start-up, clamp and READY |

The next table comes from the run of `signoff/pb_nmirror.toml` in the same `make test`, on the extracted layout of pb_nmirror alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Worst sink and monitor current against the input, settled | at most 1 | 0.24549 | % | fast | 0.090162 | 0.24549 | met | extracted layout |
| Worst transient error of the other outputs while one output steps 1 V in 10 ns | at most 1 | 4.1089 | % | slow | 3.3902 | 4.1089 | missed | extracted layout |
| Largest difference of the source drops to the star point, 25 uA a half | at most 10 | 2.909 | uV | tt | 2.909 | 2.909 | met | drawn layout, its widths and the kit's sheet and cut resistances |

The next table comes from the run of `signoff/pb_pmirror.toml` in the same `make test`, on the extracted layout of pb_pmirror alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Worst source and monitor current against the input, settled | at most 1 | 0.08405 | % | slow | 0.0091872 | 0.08405 | met | extracted layout |
| Worst transient error of the other outputs while one output steps 1 V in 10 ns | at most 1 | 1.1225 | % | slow | 0.99756 | 1.1225 | missed | extracted layout |
| Largest difference of the source drops to the star point, 25 uA a half | at most 10 | 1.557 | uV | tt | 1.557 | 1.557 | met | drawn layout, its widths and the kit's sheet and cut resistances |
<!-- results end -->

## 4 Behavioural model

`model/pintail_bias.va` is a Verilog-A model of the whole macro for OpenVAF, with the pins of
section 1. It writes the master as the beta-multiplier law, gm RS of the reference device MN1
squared over twice its beta and RS squared, with RS and gm RS quadratic in temperature and beta
following a mobility exponent. The master follows the supply on a line whose slope moves with
temperature, and falls below a knee near vdd_min as 1 - exp(-exp((VDD - vdd_min) / vdd_width)).
Each output copies the master at its own ratio, with a temperature slope, a supply slope of its
side, a slope against the output voltage and a tanh knee at the compliance limit. The sinks and
the sources wake on states of their own, each a first-order state with a slew limit whose
output turns on in two stages: a first share rises as the state crosses a band, and the rest
follows a power of the state above it. This holds the sources off for about 0.4 us after the
sinks start (`make model-check`, tt defaults). READY drives VDD times a logistic of a third
state, a first-order timer that passes its trip at the READY time, so it settles rail to rail.
A hold state, emptied by each PD rise and refilled over t_hold, keeps the enable low for t_hold
from the rise as pb_clamp does. t_hold is not fitted, and its default is the hold that the
pulse bench reads on the schematic at tt, 1.8 V, 27 C (note READY after a short PD pulse). The
model is continuous in time and uses no event, timer function or delay.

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
the benches top, pulse (a PD pulse of 10 ns to 1 us with READY high, at both supply ends),
master, compliance, mismatch, startup, loop (a supply step), loop_gain (the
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
`make test` took 917 s and the whole `.ci/run` 15 min 29 s, in the run whose tables stand in
section 3. Every configuration ended in SIGNOFF OPEN, with exactly the items of
`signoff/pending` open, and the measurement tests gave 390 passed, 0 failed.

<!-- release begin -->
`make release` was not run on this revision. Its bars leave nothing open, and six items
stand in `signoff/pending`.
<!-- release end -->

## 6 Status

pb_nmirror and pb_pmirror are drawn and extracted, and the other four cells are schematics.
In the run of section 3 every binding row of the specification is met. The core's PMOS are
pfet_01v8_lvt units of 4/8, so the need, the supply at which the first output falls 1% below
its value at 1.6 V, is 1.390 V to 1.471 V (row need, 1.50 V). READY is held by a level guard
fed by the MONP monitor unit, a falling-edge detector, a rising-edge hold of the timer and a
post-dip latch. pb_clamp holds the macro down for 146 ns to 297 ns from every PD rise (note
READY after a short PD pulse), so after a PD pulse of 10 ns to 1 us with READY high the macro
wakes within 2.73 us and READY rises with every output within 0.68% of final, at every corner,
at 1.6 V and 1.98 V and at -40 C and 125 C (rows pulse_wake and pulse_ready). Every row of the
sixteen supply events is met at every corner: READY rises with every output within 0.69% of its
band, stays high at most 0.91 us with an output out of its band, rises within 3.90 us of the
supply's end or PD release, and holds through a 1 MHz ripple.
Over 30 mismatch samples the guard's rising trip plus three sigma is 1.579 V or less and its
falling trip less three sigma lies 17.1 mV or more above the need (`make trips`, datasheet
section 6.2). The master is 10.005 uA at tt, 27 C (row master_nominal), and the
core's loop gain is at most 0.362 (row loop_gain).

Six items stand in `signoff/pending`, each with its figure and the notes that hold its
attempts, so each configuration ends in SIGNOFF OPEN. On 10 ms and 50 ms ramps to the corner's
supply READY rises at the guard's trip with every output in its band there, but up to 2.20%
from the value at the end of the ramp (startup_ready_slow, 1%), which no READY that rises below
1.6 V can meet. The row stands out of reach with three recorded attempts (note
startup_ready_slow out of reach). The model's wake-up misses the sinks' fast rise at fast_highr
by 88.88% against 10%, and reads 12.48% at tt and 10.91% at fast. A 1 V step in 10 ns on one output kicks the other outputs of its mirror
by up to 4.11% in pb_nmirror and 1.12% in pb_pmirror (rows nmirror_kick and pmirror_kick, 1%).
The planted fault reference_units_lvt is caught by row master_nominal but not by its own model
row, and the programmable ratios with spare units are not built.

The least margins of the met rows are the wake-up after a 20 ns PD pulse at slow, 1.6 V, -40 C
(2.73 us against 3 us), the
guard's rising trip plus three sigma at slow_lowr, -40 C (1.579 V against 1.6 V) and the PBIAS
feed cascode's headroom at slow_lowr, -40 C (0.111 V against 0.1 V). The core moves the master
by at most 1.70% from 1.6 V to 1.98 V against 2%, short of the 1.5% design target, and the need
misses its 1.45 V design target at slow_lowr and at fast, -40 C. The source stretch rows of
mismatch src1 and src3 miss 0.7% at tt with 0.777% and 0.701%.

Every planted fault but one is caught in the run of section 3. The low-threshold reference
units MN2 raise the master to 16.10 uA at tt, caught by row master_nominal in the fault
reference_units_lvt_nominal. In the fault reference_units_lvt gm RS drifts 10.69% to 11.65% at
tt, fast and fast_highr, but the slip holds READY low at slow and slow_lowr, where the model
bench stops, so that rerun of gmr_drift_all counts no catch, and the fault stands in
`signoff/pending`. A sign slip of the model's resistor coefficient fails model_agreement, PMOS
cascodes 4 um wide fail source_compliance, a missing cascode gate via fails lvs, the order
ABCDEF ABCDEF fails the column order check, and a missing via at the top of RC in pb_pmirror
fails lvs. `doc/datasheet.rst` is the datasheet, and `doc/notes/` holds each design failure
with its cause and fix.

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
