# Post-dip latch held at its midpoint by a coarse step

On the 10 ms ramp to 1.6 V at fast, 125 C (case 14 of the supply bench, step cap 20 us) READY
never rose. The guard released at 1.490 V and Q rose from 0.44 V to 0.99 V within one time
step of 8.5 us. At the end of that step the post-dip latch read LAT 0.650 V and LATB 0.626 V,
half way between its states, although its set stack had never conducted. The latch stayed
there to the end of the run, with LAT 0.661 V and LATB 0.670 V at 1.6 V. Its switch and its
discharge device were then both half on, so the timer capacitor drained into CX and held
0.05 V against a trip of 0.35 V.

The midpoint is an unstable equilibrium of any latch. Gear integration damps an unstable mode
whose growth rate times the step is large, so with a step of microseconds the simulator held a
state that the circuit leaves within nanoseconds. The same deck read under ngspice without the
kit's compatibility mode (hsa) took a different step and READY rose at 1.490 V, which shows
the result to be an artefact of the step and not of the circuit.

The supply bench then capped the step at 2 us on the 10 ms and 50 ms ramps. With caps of 5 us and
2 us the same case raised READY at 1.4899 V and 1.4900 V, and the 50 ms ramp at a 1 us cap
raised it at 1.4894 V, against 1.4894 V at the 2 us cap in the sign-off run. The triangle of
case 6 keeps its 20 us cap, because its figures read Q and the need, not READY.

Once the guard moved onto MONP and the rising-edge hold was added, the 1 ms ramp released at 30%
and the plateau at fast_highr, 125 C failed the same way at their 2 us cap, with LAT 0.631 V and
LATB 0.615 V after one step of 0.80 us across the guard's release. Keepers of L = 1 um cured
those runs and failed the sag at tt, 125 C and the release at 50% at fast and fast_highr,
125 C, so the keepers stay at 8 um and the 1 ms ramps are capped at 0.2 us, with which every
row of the supply bench is met at every corner. The hazard stays in any run whose step spans
the guard's release, and it always shows as a READY that never rises, never as an early one.

The first failing run was `signoff sim signoff/pintail_bias.toml supply --corner fast --samples 0
-j 8`, schematic with the mirrors extracted. The node readings and the cap comparisons came from
copies of its run decks with more nodes saved, run by hand with ngspice and not kept.
