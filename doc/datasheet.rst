.. ==========================================================================
.. datasheet.rst    Pintail-Bias datasheet
.. ==========================================================================

Pintail-Bias Datasheet
======================

1 Description
-------------

Pintail-Bias is a SKY130 hard macro that supplies eight bias currents, four sinking and four
sourcing, to the amplifiers and converters of a mixed-signal chip. Every output copies a
constant-gm master current of 10 uA at 27 C at a ratio of 1, through self-biased wide-swing
cascode mirrors that hold the mirror drains equal at low headroom. A PD pin powers the macro
down with every bias line clamped to its rail, and READY reports settled outputs. The macro
uses only the 1.8 V devices, res_high_po and cap_mim_m3_1, and holds no digital logic.

The block diagram below shows the six leaf cells and the lines between them.

::

    VDD ──┬──────────────┬──────────────────┬─────────────────────┬──────────
          │         ┌────┴─────┐  NBIAS  ┌──┴──────────┐ ISNK0..3 (sink)
    PD ──►│pb_clamp │ pb_core  ├────────►│ pb_nmirror  ├──►
          │ buffer  │ beta-mult│         └──────┬──────┘ MONN
          │ clamps  │ KM=128,RS│  PBIAS  ┌──────┴──────┐ ISRC0..3 (source)
          │         │ MP3, MN3 ├────────►│ pb_pmirror  ├──►
          └─┬──┬────┤ NG  PG   │         └──────┬──────┘ MONP
        PDI │  │PDB └──┬───────┘         ┌──────┴──────┐
            │  │   ┌───┴───────┐   PG    │  pb_ready   ├──► READY
            │  └──►│ pb_startup├──(sink) │ MIM timer,  │
            └─────►└───────────┘         │ trip copy   │
    VSS ───────────────────────────────────────────────────────────────────

The cells are listed below with their function.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Function
   * - pb_core
     - Constant-gm beta multiplier, K = 32, M = 4, res_high_po RS, master copies MP3 and MN3
   * - pb_startup
     - Injector that sinks current from PG until the core conducts
   * - pb_nmirror
     - NMOS self-biased wide-swing cascode mirror in the Rc form, four sinks and a monitor, drawn
   * - pb_pmirror
     - PMOS self-biased wide-swing cascode mirror, four sources and a monitor, drawn
   * - pb_clamp
     - PD buffer and the clamps of NG, PG, NBIAS and PBIAS
   * - pb_ready
     - MIM timer with a trip level set by a resistor copy of the master, and a supply ramp guard

pb_nmirror and pb_pmirror are drawn in layout, and every bench simulates them extracted from
that layout with capacitance only. The other four cells are schematics. Each figure below
names the run that made it and the view of the cells in that run.

The macro also has a behavioural view, the Verilog-A model ``model/pintail_bias.va`` for
OpenVAF, whose parameters are fitted at each corner from block runs (section 9). The macro
holds no logic, so it has no logic bench, no Liberty and no OpenROAD flow.

2 Pinout
--------

The macro pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 36 30

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 1.6 V to 1.98 V
     - one supply domain
   * - PD
     - input
     - CMOS, VDD
     - high powers down
   * - READY
     - output
     - CMOS, VDD
     - high once every output is within 1% of final, low in PD
   * - ISNK0 to ISNK3
     - output
     - 0.4 V to 1.4 V current judged, 0.4 V to VDD conducting
     - sink 10 uA at 27 C
   * - ISRC0 to ISRC3
     - output
     - VDD - 1.4 V to VDD - 0.4 V current judged, 0 V to VDD - 0.4 V conducting
     - source 10 uA at 27 C

3 Ratings and operating conditions
----------------------------------

3.1 Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro holds no device of its own beyond the kit's, so its ratings are the kit's device
limits. The kit documents, for each device, the voltages over which its SPICE models are
valid (SkyWater SKY130 PDK documentation, Device Details, sections 1.8V NMOS FET, 1.8V
low-VT NMOS FET, 1.8V PMOS FET, 1.8V low-VT PMOS FET and MiM capacitors). The table below
gives those limits for the devices that the macro uses. No voltage limit of res_high_po is
given in that documentation, and none is stated here. No stress, latch-up or ESD test of the
macro has been run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Devices
     - Quantity
     - Documented range
   * - nfet_01v8, nfet_01v8_lvt
     - VDS, VGS
     - 0 V to 1.95 V
   * - nfet_01v8, nfet_01v8_lvt
     - VBS
     - +0.3 V to -1.95 V
   * - pfet_01v8, pfet_01v8_lvt
     - VDS, VGS
     - 0 V to -1.95 V
   * - pfet_01v8, pfet_01v8_lvt
     - VBS
     - -0.1 V to +1.95 V
   * - cap_mim_m3_1
     - voltage across the plates
     - 0 V to 5.0 V

Every MOS device of the macro sees at most the supply across any two terminals, so the
supply, PD and every pin are rated from VSS to VSS + 1.95 V by these limits. The
specification's supply range reaches 1.98 V, 30 mV past the documented model range, and the
figures at 1.98 V in this datasheet rest on the kit's models beyond that range.

3.2 Operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~

The macro is specified inside the conditions below, which are those of the pinout and of the
specification's rows. Every row is judged at the corners tt, slow, fast, slow_lowr and
fast_highr, and most rows also at -40 C, 27 C and 125 C at each corner, unless the row names
fewer.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 8 32

   * - Quantity
     - Least
     - Greatest
     - Unit
     - Specification rows
   * - Supply, VDD to VSS
     - 1.6
     - 1.98
     - V
     - corners slow and fast, rows master_range and master_line over the span
   * - Temperature
     - -40
     - 125
     - C
     - every row with a temperature list
   * - PD input
     - 0
     - VDD
     - V
     - CMOS levels, rows wakeup and pd_lines
   * - Sink pin voltage, current judged
     - 0.4
     - 1.4
     - V
     - rows sink_compliance and sink_compliance_all
   * - Source pin distance below VDD, current judged
     - 0.4
     - 1.4
     - V
     - row source_compliance
   * - ISNK0 to ISNK3 pin voltage with the bench load, settled
     - 0.4
     - VDD
     - V
     - row sink_pin
   * - ISRC0 to ISRC3 pin distance below VDD with the bench load, settled
     - 0.4
     - VDD
     - V
     - row source_room

The output current is judged from 0.4 V to 1.4 V from the rail. A sink pin above 1.4 V or a
source pin more than 1.4 V below VDD conducts, but no row judges its current there.

3.3 Loads
~~~~~~~~~

Every bench loads each sink with a diode-connected pfet_01v8_lvt 16/2 from a load supply and
a pfet_01v8_lvt 25/12 gate of about 2 pF, and each source with a diode-connected nfet_01v8
8/4 and an nfet_01v8 25/12 gate of about 2 pF. That 2 pF of gate on each pin is the largest
load capacitance run, and the wake-up figures hold for it. A larger load slows the output's
own settling, which no bench has run.

An unused sink is tied to VDD and an unused source to VSS, so that its unit conducts as in
every bench. An open output collapses to its rail and leaves its unit in triode, where its
gates load NBIAS or PBIAS 1.2 to 1.5 times as much as a conducting unit (Pintail-Bias Design
Review, section 4, R35, worked by hand), which slows the wake-up. No bench runs an open
output.

4 Electrical characteristics
----------------------------

The electrical characteristics are the rows of the specification and the project's own rows,
each judged at every corner and temperature that it names.

.. electrical characteristics begin

The table below is copied by ``make readme`` from the results table of the whole
``signoff run signoff/pintail_bias.toml`` of 2026-12-25, made by ``make test``. Each row gives
its limit, its worst figure over the corners and temperatures that it is judged at, where
that worst lies, the sign-off's status and the source of the figure.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 16 12 14

   * - Row
     - Limit
     - Worst
     - Where
     - Status
     - Source
   * - ISNK0 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.60268 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK1 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.56401 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK2 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.58791 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK3 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.64136 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC0 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.76072 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC1 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.76756 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC2 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.71327 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC3 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.83489 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst sink current change, output swept 0.4 V to 1.4 V
     - at most 1 %
     - 0.22235 %
     - slow
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Master current, 1.6 V to 1.98 V, -40 C to 125 C
     - at least 4, at most 25 uA
     - 6.9257 uA
     - fast_highr temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Master current change, supply 1.6 V to 1.98 V
     - at most 2 %
     - 1.7982 %
     - slow_lowr temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output-to-master ratio error, at READY rise and settled, typical
     - at most 2 %
     - 0.32323 %
     - tt temp=27
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output-to-master ratio error, at READY rise and settled
     - at most 4 %
     - 2.3891 %
     - slow_lowr temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - PD release to every output within 1% of final and READY high
     - at most 3 us
     - 2.7179 us
     - slow temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance from its final value when READY rises
     - at most 1 %
     - 0.82478 %
     - slow_lowr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Power-down supply current
     - at most 1 uA
     - 0.07831 uA
     - fast temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst bias line distance from its rail in power-down
     - at most 100 mV
     - 1.2848 mV
     - fast_highr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Supply current less delivered output currents
     - at most 90 uA
     - 57.085 uA
     - tt temp=27
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Master current after slow and fast supply ramps
     - at least 4 uA
     - 7.0312 uA
     - fast_highr temp=-40 tramp=1e-06
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Start-up injector current after start, share of master
     - at most 0.2 %
     - 0.00018892 %
     - fast_highr temp=125 tramp=1e-06
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Master current peak-to-peak 2 us to 5 us after a supply step
     - at most 0.5 %
     - 0.0011853 %
     - slow
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Model against extracted transistors, output current over -40 C to 125 C
     - at most 2 %
     - 1.0063 %
     - fast_highr
     - met on the schematic
     - Verilog-A model fitted at the corner, against extracted mirrors, schematic other cells
   * - ISNK0 ratio mismatch, stretch
     - at most 0.7 %
     - 0.60268 %
     - tt, sigma of 30 samples
     - met on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISNK1 ratio mismatch, stretch
     - at most 0.7 %
     - 0.56401 %
     - tt, sigma of 30 samples
     - met on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISNK2 ratio mismatch, stretch
     - at most 0.7 %
     - 0.58791 %
     - tt, sigma of 30 samples
     - met on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISNK3 ratio mismatch, stretch
     - at most 0.7 %
     - 0.64136 %
     - tt, sigma of 30 samples
     - met on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISRC0 ratio mismatch, stretch
     - at most 0.7 %
     - 0.76072 %
     - tt, sigma of 30 samples
     - missed on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISRC1 ratio mismatch, stretch
     - at most 0.7 %
     - 0.76756 %
     - tt, sigma of 30 samples
     - missed on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISRC2 ratio mismatch, stretch
     - at most 0.7 %
     - 0.71327 %
     - tt, sigma of 30 samples
     - missed on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISRC3 ratio mismatch, stretch
     - at most 0.7 %
     - 0.83489 %
     - tt, sigma of 30 samples
     - missed on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - Reference device gm*R change from its 27 C value, -40 C to 125 C
     - at most 10 %
     - 3.6706 %
     - tt
     - met on the schematic (stretch)
     - schematic core, fitted into the Verilog-A model
   * - Lowest sink pin voltage with its next-stage load, settled
     - at least 0.4 V
     - 0.73125 V
     - slow_lowr temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Least source pin distance below VDD with its next-stage load, settled
     - at least 0.4 V
     - 0.81492 V
     - slow_lowr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst source current change, output swept VDD - 1.4 V to VDD - 0.4 V
     - at most 1 %
     - 0.60037 %
     - slow_lowr temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst sink current change, output swept 0.4 V to 1.4 V, every corner
     - at most 1 %
     - 0.24956 %
     - slow_lowr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Least VSD - VSDsat of MP2 in the core, supply 1.6 V to 1.98 V
     - at least 0.1 V
     - 0.5727 V
     - slow_lowr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Least VDS - VDSsat of MN3 in the core, supply 1.6 V to 1.98 V
     - at least 0.1 V
     - 0.19729 V
     - slow_lowr temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - READY fall after PD rises
     - at most 100 ns
     - 5.7963 ns
     - slow_lowr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance from its settled value when READY rises after a supply ramp
     - at most 1 %
     - 0.023178 %
     - tt temp=-40 tramp=0.001
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance when READY rises after a supply ramp from its value settled at that supply
     - at most 1 %
     - 0.023178 %
     - tt temp=-40 tramp=0.001
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance from its final value when READY rises, every one of 30 mismatch samples
     - at most 1 %
     - 0.9847 %
     - slow_lowr sample 30
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Reference device gm*RS change from its 27 C value, -40 C to 125 C, every corner
     - at most 10 %
     - 4.4725 %
     - fast
     - met on the schematic
     - schematic core, fitted into the Verilog-A model
   * - ISNK0 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.78054 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK1 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.73693 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK2 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.76604 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK3 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.83583 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC0 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 1.0024 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC1 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 1.0132 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC2 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.94322 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC3 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 1.0996 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells

.. electrical characteristics end

5 Typical curves
----------------

The curves below come from one ``make datasheet``. It runs five ``signoff sim`` commands of
signoff/pintail_bias.toml, four at tt, 27 C and the model bench at tt, slow and fast, and
draws their tables with gnuplot. In every run
pb_nmirror and pb_pmirror are simulated from their extracted layouts, capacitance only, and
pb_core, pb_startup, pb_clamp and pb_ready from their schematic netlists. Each picture names
its run and this source under the plot.

5.1 Master current against supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: curve_master_supply.png

   Master current against supply at tt, 27 C, from ``signoff sim signoff/pintail_bias.toml
   master --corner tt --at temp=27``, extracted mirrors and schematic other cells.

The master bench holds the supply at 1.6 V, ramps it to 1.98 V over 50 us and holds it there.
The master settles at 9.99 uA at 1.6 V and at 10.13 uA at 1.98 V, a change of 1.33%. On the
ramp it reads a little above its settled value at the same supply, so the settled ends are
drawn as points.

5.2 Output current against output voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: curve_compliance.png

   ISNK0 against its pin voltage and ISRC0 against VDD less its pin voltage at tt, 27 C, from
   ``signoff sim signoff/pintail_bias.toml compliance --corner tt --at temp=27``, extracted
   mirrors and schematic other cells.

The compliance bench sweeps the four sinks from 0.35 V to 1.45 V, then the four sources from
0.35 V to 1.45 V below VDD, over 20 us each. Only these rising sweeps are drawn, and only they
count in the compliance rows, because the fast slews to the sweep start and back drive the pin
capacitance (note Pin capacitance in the compliance figures). From 0.4 V to
1.4 V ISNK0 rises from 10.08 uA to 10.10 uA and ISRC0 from 10.02 uA to 10.06 uA. The other
outputs differ from these by less than 0.01% in this run, which has no mismatch.

5.3 Wake-up
~~~~~~~~~~~

.. figure:: curve_wake_up.png

   PD, READY, the eight output currents and the master after the first PD release at tt,
   27 C, from ``signoff sim signoff/pintail_bias.toml top --corner tt --at temp=27 --samples
   0``, extracted mirrors and schematic other cells.

The injector starts the master about 0.2 us after the release, the sinks follow at once and
the sources about 0.7 us later. READY rises 2.05 us after the release, with every output
within 0.046% of its final value.

5.4 Ratio error under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: curve_mismatch.png

   Output-to-master ratio error of the 30 fixed-seed mismatch samples at tt, 27 C, from
   ``signoff sim signoff/pintail_bias.toml mismatch --corner tt --samples 30``, extracted
   mirrors and schematic other cells.

Each column holds the 30 samples of one output, and the bar beside it their mean and one
sample sigma. The sigma is 0.56% to 0.64% for the sinks and 0.71% to 0.83% for the sources,
the figures of rows ratio_sigma_snk0 to ratio_sigma_src3. The sinks read 0.15% to 0.29% above
the master on average and the sources 0.39% to 0.51% below it.

5.5 Master current against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: curve_temperature.png

   Master current against temperature at tt, slow and fast, from ``signoff sim
   signoff/pintail_bias.toml model --corner tt,slow,fast``. The lines are the whole macro with
   extracted mirrors and schematic other cells, and the points the Verilog-A model fitted at
   each corner.

The master rises with temperature at every corner, from 8.35 uA at -40 C to 12.39 uA at
125 C at tt. The model bench sweeps the macro and the model from -40 C to 125 C in 5 C steps
at the corner supply, with every sink held at 0.9 V and every source at 0.9 V below VDD. The
model's worst output error in this run is 0.91% at tt, 0.94% at slow and 0.91% at fast, each
at ISNK0, -40 C.

6 Power-down and READY
----------------------

6.1 Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

With PD high the clamps hold NG, PG, NBIAS, PBIAS and every other gate net at its rail, the
outputs are off and READY is low. When PD falls the injector starts the core, the mirrors
follow, and the timer of pb_ready runs against a trip level set by a resistor copy of the
master. READY rises when the timer trips, and falls within a few nanoseconds when PD rises
again.

The figures below come from the whole ``signoff run signoff/pintail_bias.toml`` of
``make test`` whose results stand in the README, section 3, with extracted mirrors and
schematic other cells.

.. list-table::
   :header-rows: 1
   :widths: 46 20 16 18

   * - Quantity
     - Figure
     - Limit
     - Where worst
   * - PD release to every output within 1% of final and READY high
     - 1.55 us to 2.72 us
     - at most 3 us
     - slow, -40 C
   * - Worst output distance from its final value when READY rises
     - at most 0.82%
     - at most 1%
     - slow_lowr, 125 C
   * - The same, every one of 30 mismatch samples at slow and slow_lowr
     - at most 0.985%
     - at most 1%
     - slow_lowr, sample 30
   * - READY fall after PD rises
     - 2.2 ns to 5.8 ns
     - at most 100 ns
     - slow_lowr, 125 C
   * - Power-down supply current
     - 0.078 uA
     - at most 1 uA
     - fast, 125 C
   * - Worst bias line distance from its rail in power-down
     - at most 1.28 mV
     - at most 100 mV
     - fast_highr, 125 C

The note Core wake-up at high K M gives the same 2.72 us at slow, -40 C from ``signoff sim
signoff/pintail_bias.toml top --corner tt,slow --at temp=27,-40 -j 2``, with extracted mirrors
and schematic other cells.

6.2 Supply ramps
~~~~~~~~~~~~~~~~

With PD low during a supply ramp, a ramp guard in pb_ready holds the timer in reset while the
supply rises, so READY rises only after the supply has stopped. A 2 pF MIM capacitor senses
the ramp rate, and the guard holds while the copied ramp current exceeds a set current drawn
from the monitor. The timer then starts after a release delay, and READY rises 110 us to
420 us after a 1 us ramp. Once READY rises every output is within 0.023% of its settled value,
against 1% in rows startup_ready and startup_held. These figures come from the whole sign-off
run of section 6.1, and the note READY on a slow supply ramp, section 3, tabulates them.

The guard trips on a ramp rate, so it covers ramps up to a slowest one at each corner. The
table below gives it for the three corners of the note READY on a slow supply ramp, section 2,
from ``signoff sim signoff/pintail_bias.toml startup --corner slow --at temp=-40 --at
tramp=2e-3,3e-3,4e-3,5e-3,7e-3,1e-2,5e-2`` and the same at slow_lowr, 125 C and fast, 125 C,
with the fourth core, extracted mirrors and schematic other cells.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Corner
     - Slowest ramp held, 0 V to the corner supply
     - First ramp missed
   * - slow, -40 C
     - 10 ms, 0.16 V/ms
     - 50 ms, none tried between
   * - slow_lowr, 125 C
     - 5 ms, 0.32 V/ms
     - 7 ms
   * - fast, 125 C
     - 4 ms, 0.50 V/ms
     - 5 ms

Each slowest ramp held is at least four times slower than the 1 ms ramp of the specification.
A slower ramp can latch READY high near the bottom of the ramp at the hot corners. The same
note gives a 5 ms ramp at fast, 125 C that raised READY at 1.06 V with the outputs 52% low,
from its ``signoff sim`` runs of the startup bench with the third core. A system whose supply
may ramp more slowly than 4 ms from 0 V holds PD high until the supply has settled, and READY
then follows the wake-up of section 6.1.

READY does not fall on a supply disturbance in operation. On a copy of the 1 us run deck at
tt, 125 C that the same note names, a supply step from 1.6 V to 1.98 V in 100 ns, 400 us
after the ramp, left READY high. The master moves by at most 0.0012% peak-to-peak from 2 us to
5 us after such a step (row loop_stability, slow, in the whole sign-off run).

7 Layout
--------

pb_nmirror and pb_pmirror are drawn by Magic Tcl scripts from the same unit sizes as their
schematics. Each mirror places its input, four output and monitor units as halves in one row,
in common-centroid order with a dummy at each end, and its cascodes in a matching row. The
pictures below are drawn from the layouts by ``make pictures``.

.. figure:: layout/pb_nmirror.png

   pb_nmirror, NMOS mirror in the Rc form. The MB halves of nfet_01v8 27/5.4 sit along the
   VSS rail, the MC halves of nfet_01v8_lvt 40/1 above them, and RC of res_high_po 1.41/16.9
   at the right end.

.. figure:: layout/pb_pmirror.png

   pb_pmirror, PMOS mirror. The MB halves of pfet_01v8 40/4 sit along the VDD rail and the
   MC halves of pfet_01v8 40/0.5 below them.

The cell sizes below were read with KLayout from the GDS that ``make layout`` writes.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Width
     - Height
   * - pb_nmirror
     - 108.5 um
     - 77.9 um
   * - pb_pmirror
     - 86.5 um
     - 91.2 um

The note First drawn mirrors and their DRC records that both mirrors passed DRC with the
KLayout deck and Magic and matched in LVS with netgen, in the sign-off runs of their own
configurations, once RC was drawn at 1.41 um. In those runs of the same ``make test`` as the
README, section 3, on the extracted layout of each mirror alone, every sink and the monitor
stay within 0.25% of the input (worst at fast) and every source and the monitor within 0.22%
(worst at slow), against 1%.

8 Unmet rows
------------

In the whole sign-off run of section 4 every binding row of the specification and every
project row is met, and the run ends in SIGNOFF PASS. The stretch rows and the design target
below are not met, each with its best figure from that run. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 16 22 22

   * - Row
     - Limit
     - Best figure
     - Status
   * - ratio_sigma_src0_stretch
     - at most 0.7%
     - 0.761%, tt
     - missed, stretch
   * - ratio_sigma_src1_stretch
     - at most 0.7%
     - 0.768%, tt
     - missed, stretch
   * - ratio_sigma_src2_stretch
     - at most 0.7%
     - 0.713%, tt
     - missed, stretch
   * - ratio_sigma_src3_stretch
     - at most 0.7%
     - 0.835%, tt
     - missed, stretch
   * - Master current change from 1.6 V to 1.98 V, design target
     - 1.5%
     - 1.80%, slow_lowr, -40 C
     - row master_line met at 2%, target not reached

The four sink stretch rows are met at 0.56% to 0.64%, and the stretch row gmr_drift at
3.67% at tt. The mismatch figures come from the extracted mirrors with the other cells
schematic, and gm RS from the schematic core as fitted into the model.

9 Behavioural model
-------------------

9.1 Equations
~~~~~~~~~~~~~

``model/pintail_bias.va`` models the whole macro with the pins of section 2. The master is the
beta-multiplier law written through the reference device MN1, with a supply line and a knee,

.. math::

   I_{master} = \frac{(g_m R_S)^2}{2 \beta R_S^2}
                \left(1 + k_{line}(T) (V_{DD} - V_{nom})\right)
                \left(1 - e^{-e^{(V_{DD} - V_{min}(T)) / V_{width}(T)}}\right),

where RS and gm RS are quadratic in the temperature offset from 27 C, beta = beta0 (T /
300.15 K) to the power of minus beta_exp, and k_line, V_min and V_width are lines in the
temperature offset. Each output is its ratio times the master, with a temperature slope, a
supply slope of its side, a slope against its pin voltage and a tanh knee below the
compliance limit.

The sinks and the sources wake on states of their own. Each state w follows the enable u, which
PD and the supply set, as

.. math::

   \tau \frac{dw}{dt} = \frac{e}{1 + |e| / s}, \qquad e = u - w,

a first-order state whose rate is limited to s / tau far from its target. Its output turns on
in two stages: the share step rises in proportion as w passes from start to onset, and the
rest as ((w - onset) / (1 - onset)) to the power p above onset. A state with an onset near 1
holds its outputs off until it has nearly settled, which gives the sources their delay after
the sinks. READY drives VDD times a logistic of a third state, a first-order timer with the
trip at half way, so it settles at VDD and falls within 20 ns of PD. The model has no event,
timer function or delay, because OpenVAF is continuous in time.

9.2 Fit
~~~~~~~

The model bench fits the parameters at each corner from runs at that corner. The core alone,
with NBIAS and PBIAS held at the voltages that the mirrors give, yields RS, gm RS and beta. The
extracted mirrors alone, fed with the core's currents, yield the ratios, their temperature
slopes, the output slopes and the knees. A supply sweep of the macro from 0.9 V to 1.98 V at
-40 C, 27 C and 125 C yields the master's line and knee and each side's slope against the
master. A PD release of the macro yields, for each side, the last rise through 10% to 90% of
its final current in 10% steps and its 1% settling time, which fix tau, s, the two stages and
the power. It also yields the READY time and rise time, which fix the timer, and the supply
currents.

Each run writes its fit as a card. ``make cards`` runs the bench at every corner, copies the
cards into ``model/card_CORNER.spice``, where they are committed, and writes the tt card into
the module's defaults. The
table below gives the main values of those cards, from ``signoff sim signoff/pintail_bias.toml
model --corner tt,slow,fast,slow_lowr,fast_highr --samples 0 -j 2``, fitted on the extracted
mirrors and the schematic core, start-up, clamp and READY. The four outputs of a side share
one ratio there, because that run has no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Parameter
     - tt
     - slow
     - fast
     - slow_lowr
     - fast_highr
   * - RS at 27 C, rs0
     - 86.37 kOhm
     - 97.26 kOhm
     - 74.44 kOhm
     - 72.82 kOhm
     - 99.42 kOhm
   * - gm RS at 27 C, gmr0
     - 8.455
     - 8.723
     - 8.093
     - 7.910
     - 8.912
   * - Mobility exponent, beta_exp
     - 1.311
     - 1.260
     - 1.382
     - 1.394
     - 1.253
   * - Master supply slope at 27 C, line
     - 3.52 %/V
     - 3.55 %/V
     - 3.55 %/V
     - 3.88 %/V
     - 3.37 %/V
   * - Source slope against the master at 27 C, line_src
     - 3.64 %/V
     - 3.78 %/V
     - 3.50 %/V
     - 3.63 %/V
     - 3.71 %/V
   * - Supply knee at 27 C, vdd_min and vdd_width
     - 1.317 V, 117 mV
     - 1.311 V, 113 mV
     - 1.329 V, 123 mV
     - 1.357 V, 123 mV
     - 1.285 V, 113 mV
   * - Sink ratio, ratio_snk0 to ratio_snk3
     - 1.0012
     - 1.0013
     - 1.0011
     - 1.0014
     - 1.0011
   * - Source ratio, ratio_src0 to ratio_src3
     - 0.9963
     - 0.9882
     - 1.0017
     - 0.9860
     - 1.0044
   * - Sink state, tau_snk and first stage step_snk
     - 177 ns, 0.36
     - 222 ns, 0.28
     - 167 ns, 0.38
     - 247 ns, 0.23
     - 120 ns, 0.59
   * - Source state, tau_src and onset_src
     - 106 ns, 0.955
     - 100 ns, 0.995
     - 146 ns, 0.938
     - 244 ns, 0.994
     - 101 ns, 0.995
   * - READY timer, tau_ready
     - 2.95 us
     - 3.91 us
     - 2.24 us
     - 2.74 us
     - 3.31 us
   * - Supply current over master, idd_ratio
     - 5.67
     - 5.64
     - 5.68
     - 5.60
     - 5.81

9.3 Agreement
~~~~~~~~~~~~~

The model bench compares the model with the macro under the same conditions at each corner,
with every sink held at 0.9 V and every source at 0.9 V below VDD. The table below gives its
figures in the same run, with the macro's extracted mirrors and schematic other cells.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure, row and limit
     - tt
     - slow
     - fast
     - slow_lowr
     - fast_highr
   * - Output error, -40 C to 125 C, model_agreement, 2%
     - 0.91%
     - 0.94%
     - 0.91%
     - 0.93%
     - 1.01%
   * - Output error, 1.6 V to 1.98 V, model_supply_agreement, 2%
     - 0.91%
     - 1.05%
     - 0.98%
     - 1.14%
     - 1.04%
   * - Output error over the wake-up, model_wake_agreement, 10%
     - 8.79%
     - 4.32%
     - 5.73%
     - 5.35%
     - 93.1%
   * - READY settled level, model_ready_high, 95% or more
     - 99.997%
     - 99.998%
     - 99.996%
     - 99.995%
     - 99.998%
   * - READY after PD release, macro and model
     - 2.044 us, 2.045 us
     - 2.709 us, 2.709 us
     - 1.550 us, 1.550 us
     - 1.900 us, 1.899 us
     - 2.297 us, 2.300 us

The temperature and supply errors are largest at ISNK0, -40 C, where the effective beta of MN1
leaves the single power law. The wake-up error is largest where the sinks jump as the core
starts and its master overshoots, 0.2 us to 0.3 us after release. At fast_highr the sinks overshoot to
1.44 times their final current for about 50 ns, which the model does not follow, and row
model_wake_agreement is missed there (note Model wake-up). The model's READY rises in about
8 ns, set by the simulator's time step, against 0.9 ns to 3.5 ns for the macro's.

A deck loads the model before its netlist is parsed and takes the card of its corner, for
example::

    .control
    pre_osdi pintail_bias.osdi
    .endc
    .include model/card_tt.spice
    ndut vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 pintail_bias_fitted
