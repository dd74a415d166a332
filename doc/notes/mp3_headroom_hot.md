# MP3 out of saturation when hot

The first whole sign-off run printed a ratio error of 7.48% at slow transistors with low RS,
125 C, against 4% in the function row. The master ran at 17.2 uA there, NBIAS (the input stack
of pb_nmirror) sat at 1.175 V and PG at 0.574 V, so MP3 had 0.43 V of VSD against about 0.58 V
of overdrive and copied the master 7.5% low into the sinks. The PMOS units of the core were
widened from 7.5/7 to 15/7 at the same length, so the core's line change did not move, and RS
went from L = 23.2 to 23.8 to hold 10 uA at tt. The same point then printed 2.62%.

Both figures come from the top bench of a whole sign-off run on the schematic netlists.
