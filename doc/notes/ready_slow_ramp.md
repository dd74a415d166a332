# READY on a slow supply ramp

On a 1 ms ramp with PD low READY rises at a supply of 0.8 V to 1.12 V, and the startup bench
of the whole sign-off run prints 16% to 84% for the worst output against its settled value,
against 1% in the startup_ready row. The replica check compares a copy of the replica stack with a copy of the
monitor current, which shrinks with the starved branches, so a starved macro still looks
settled. Two taller replicas were tried. MRB and MQB at 0.42/8 released at 1.48 V with 1.85%
at slow, -40 C, never released at slow, 125 C, and still fired at 0.90 V at tt, 125 C. An
extra 8/1 lvt diode in the stack never released at slow or at tt, -40 C. The outputs also
keep moving with the supply once every branch has headroom, by the master's line change, and
come within 1% of their settled value only above 1.53 V (slow), 1.69 V (tt) and 1.85 V
(fast). The row stays unmet until the core's line change falls and a guard that releases at
an absolute supply level is added.

The figures come from the startup bench on the schematic netlists. The replica trials and the supply levels were read from `signoff sim` runs of that bench on copies of the project, which are not kept.
