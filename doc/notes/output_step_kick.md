# Output steps kick the other outputs

Each mirror bench steps one output at a time by 1 V in 10 ns, back after 1.5 us, and prints
kick_pct, the worst transient error of the other outputs against their value just before the
step (rows nmirror_kick and pmirror_kick, 1%). With one shield track between the bottom gate
line's track and the first output, the extracted mirrors printed 7.05% (pb_nmirror) and 3.58%
(pb_pmirror) at tt. Most of it was the 10 ns edge driving about 4.4 fF between neighbouring
output tracks, 0.44 uA of displacement current into the next output. A rail-tied shield now lies
between every two tracks, and the figures fell to 3.63% and 1.12% at tt.

What remains is common to every output and lasts about 200 ns. The stepped cascode's drain
couples through its gate-drain capacitance, and about 4.6 fF (pb_nmirror) or 3.2 fF
(pb_pmirror) of drain strip beside its gate, into the cascode gate line. In pb_nmirror that line
rose 9 mV during the edge and, through RC, lifted the MB gate line by 1.4 mV, which moves every
MB by about 3% at a gm / I of 22 /V until the input loop restores it. The schematic netlists,
with no wiring, give 2.56% and 0.74% at tt, so the device alone breaks the row in pb_nmirror.
The charge divides over the MB gate line's capacitance, and a larger line or a narrower cascode
would cost the wake-up and the compliance rows, so both rows stay unmet.

| Mirror | tt | slow | fast |
|---|---|---|---|
| pb_nmirror, extracted | 3.63% | 3.65% | 2.93% |
| pb_pmirror, extracted | 1.12% | 1.30% | 0.90% |

The extracted figures come from `signoff run signoff/pb_nmirror.toml` and `signoff run
signoff/pb_pmirror.toml`, the first ones from `signoff sim signoff/pb_nmirror.toml nmirror
--corner tt` and its pmirror twin before the shields, and the schematic ones from the same with
`--schematic`. The line voltages come from a copy of the schematic run's deck with more nodes
saved, run outside the project.

Both mirror configurations integrated with the trapezoidal rule while the macro's used gear,
and the kick moves with the method. With `method=gear` in both, the kick reads as in the next
table, from `signoff sim signoff/pb_nmirror.toml nmirror --corner slow,fast,tt -j 2` and its
pmirror twin (extracted layouts). Both rows stay unmet at slow and tt.

| Mirror, gear | tt | slow | fast |
|---|---|---|---|
| pb_nmirror, extracted | 3.39% | 4.11% | 3.42% |
| pb_pmirror, extracted | 1.08% | 1.12% | 0.998% |
