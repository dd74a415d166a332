# Sources fed from a cascoded NMOS output

The sources read 2.0% to 2.4% low when cold because MN3 of the core, the copy that fed PBIAS,
drained at PBIAS while MN1, its pair, drained at its own VGS (note Sources low when cold). MN3
left the core, and PBIAS is now fed by cascoded outputs of pb_nmirror, whose drains keep their
copy within the cascode's output resistance at any PBIAS. The worst settled output-to-master
error (row systematic) then fell to 0.25% (fast, 125 C), and the sources read 0.14% low at
slow, -40 C.

The first cut fed PBIAS from one unit pair of the NMOS mirror, and grew MP2, MP3 and the NMOS
MB 1.8 times in area to hold the five pairs of the source chain at the design target. Two of
those changes failed.

MP2 and MP3 at 10.8/5.4 (W/L 2, as MP1) moved the master by 2.46% from 1.6 V to 1.98 V at
slow transistors with low RS, -40 C, against 2% in row master_line, where the 8/4 units give
1.80%. The line change grows with the length of MP2 in the kit's pfet_01v8 at L above 4 um
(2.21% at 9.6/4.8, 2.67% at 12/6, 3.15% at 16/8). MP2 and MP3 stay 8/4, because MP1 sets
their shape and a wider unit at L 4 would change M.

One feed pair with the NMOS MB at 36/7.2 woke the macro in 3.52 us at slow, -40 C, and in
3.08 us with MB at 27/5.4, against 3 us in row wakeup. PBIAS now slews only once NBIAS has
risen, and READY waits for MONP. The feed is therefore two unit pairs, FEED0 and FEED1, into
two input units of pb_pmirror, IN0 and IN1. Twice the master charges PBIAS, which carries two
more halves, and the input terms of the source chain average over two pairs. With MB back at
27/5.4 the macro wakes in 2.73 us there, and the mismatch rows read as follows.

| Corner | Sinks, 1 sigma | Sources, 1 sigma |
|---|---|---|
| tt | 0.64% to 0.72% | 0.81% to 0.90% |
| slow | 0.83% to 0.93% | 1.06% to 1.17% |

The sources now start as soon as NBIAS does, and in `signoff sim signoff/pintail_bias.toml
top --corner slow,slow_lowr --samples 30` the worst output distance from its final value when
READY rises (row ready_under_mismatch) reads 0.77% at slow transistors with low RS, 125 C, with
a mean of 0.67% and a sigma of 0.058%, so mean plus three sigma is 0.84%. The worst wake-up of
those samples is 2.85 us at slow, -40 C.

The second feed unit draws one more master current from the supply, 67.2 uA at tt, 27 C
against 57.1 uA before and 90 uA in row supply_current.

The PMOS mirror takes the Rc form as well. RC, res_high_po 1.41/8 between PBIAS and the MB gate
line of the input units, holds its MB 54 mV to 77 mV above VSDsat,B at slow, -40 C and at slow
transistors with low RS at both temperature ends, where it sat 27 mV to 32 mV above, and lowers
PBIAS by twice the master times RC. The feed cascode keeps 0.109 V
above its saturation voltage at slow transistors with low RS, -40 C (row feed_headroom, in
place of the MN3 row), and a longer RC (1.41/10) left it 0.105 V in an operating point there.

The failing figures come from `signoff sim signoff/pintail_bias.toml master --corner slow_lowr
--samples 0` and `top --corner slow --samples 0` with the trial sizes. The final figures come
from `signoff sim signoff/pintail_bias.toml` with `mismatch --corner tt,slow --samples 30`,
`mismatch --corner slow,slow_lowr,fast,fast_highr --samples 0`, `master --corner
slow,slow_lowr --samples 0`, `top --corner slow --samples 0` and `top --corner tt --samples 0`,
on the final extracted mirrors and a schematic core. The VSD,B margins come from operating points of the mismatch deck on the
schematic netlists, run outside the project.
