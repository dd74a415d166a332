# Sources low when cold

With pfet_01v8 mirror units of W/L 20, MB needs 1.23 V of VSG at slow, -40 C, so PBIAS settles
at 0.37 V. MN3 of the core then sits at a VDS of 0.37 V while MN1, its pair, sits at 0.73 V.
MN3 has a gds / I of 0.06 /V there, so it copies the master about 2% low and every source
follows. The top bench printed a ratio error of 1.97% at slow, -40 C and 2.14% at slow_lowr,
-40 C, where the first cut's pfet_01v8_lvt mirror, with PBIAS at 0.56 V, printed 0.90% and
1.30%. The function row (4%) still holds, and the error falls to 0.84% at slow_lowr, 125 C.

The mirror cannot raise PBIAS by itself, because PBIAS equals VDD less VSG,B in either form of
the mirror, and lvt units of equal matching need about 3.5 times the gate area. The remedy lies
in the core, with MN3 at a lower gds / I or MN1 and MN3 at closer drain voltages. It stays open.

The ratio errors come from `signoff sim` of the top bench at every corner and temperature on
the schematic netlists, for both cuts. PBIAS, the drain voltages and gds / I come from an
operating-point deck of the whole macro on the schematic netlists, run outside the project.

With the core of the fourth attempt and both mirrors extracted, the top bench of `make
crossings-run` prints a ratio error of 1.99% at slow, -40 C and 2.39% at slow_lowr, -40 C, the
greatest of the run. MN3 there keeps 0.20 V above its saturation voltage (row mn3_headroom),
but its drain still sits below MN1's.

The route of note Sources fed from a cascoded NMOS output closes it. MN3 left the core, and
the sources read 0.14% low at slow, -40 C and 0.17% low at slow transistors with low RS,
-40 C in the mismatch bench's nominal run.
