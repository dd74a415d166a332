# PBIAS capacitance and wake-up

The first source mirror sizes, MB 6/10 and MC 36/1.8 (120 um2 of MB a unit), loaded PBIAS with
5.3 pF, and the estimate C VGS / I + 5 C / gm gave 1.83 us at slow, -40 C against 1.5 us in the
wake-up budget. Their mismatch, 0.52% to 0.73% at slow, -40 C, was well under the mirror's
share, so MB was cut to about 85 um2 a unit. PBIAS then carried 4.15 pF, and the whole macro
wakes in 1.97 us at worst in the whole sign-off run, against 3 us.

The capacitance and mismatch figures come from a block bench of the two mirrors on their
schematic netlists, run outside the project; the wake-up figure from the top bench of the
whole sign-off run on the schematic netlists.
