# Slow release of the READY reset

A first replica stack of 1/16 over 1/2 at 0.28 uA slewed its gate line for about 1 us, so the
READY reset released 1.7 us after PD release, a delay that scales as 1 / I and adds to the
PBIAS slew. The stack was made smaller and its current raised to 1.1 uA, and with a timer
capacitor of 0.59 pF the timer from full monitor current fell from 1.69 us to 0.95 us at tt.

These figures come from a block bench of pb_clamp and pb_ready on their schematic netlists with bench current sources on the monitors, run outside the project.
