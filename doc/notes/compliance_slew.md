# Pin capacitance in the compliance figures

The compliance bench moves each output pin from 0.9 V to the sweep start at 0.35 V in 5 us,
sweeps it to 1.45 V in 20 us and returns it to 0.9 V in 5 us, sinks first and then sources.
Its figures first took every sample with the pin between 0.4 V and 1.4 V from its rail. That
took in the two fast slews, whose 0.11 V/us drives the pin capacitance, so the figures held
the displacement current as well as the output change. At tt, 27 C the sink and source
figures read 0.603% and 0.511%, against 0.198% and 0.314% on the rising sweep alone.

The figures now take only samples at which the pin's distance from its rail has risen since
the previous sample, which is the rising sweep. A test adds 2% and 3% to one sink and one
source on the falling slews and expects the figures of the clean sweep. The old figures read
from the table of `signoff sim signoff/pintail_bias.toml compliance --corner tt --at temp=27`
in the `make datasheet` run, and the new ones are printed by the same command, with extracted
mirrors and schematic other cells. The figures of every corner in the README come from the
whole sign-off run after the change.
