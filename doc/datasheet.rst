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
          │ buffer  │ beta-mult│         │ FEED0, FEED1├──┐ MONN
          │ clamps  │ KM=128,RS│         └──────┬──────┘  │ PBIAS
          │         │ MP3      │         ┌──────┴──────┐◄─┘ ISRC0..3 (source)
          └─┬──┬────┤ NG  PG   │         │ pb_pmirror  ├──►
        PDI │  │PDB └──┬───────┘         └──────┬──────┘ MONP
            │  │   ┌───┴───────┐   PG    ┌──────┴──────┐
            │  └──►│ pb_startup├──(sink) │  pb_ready   ├──► READY
            └─────►└───────────┘         │ timer, level│
                                         │ guard       │
    VSS ───────────────────────────────────────────────────────────────────

The cells are listed below with their function.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Function
   * - pb_core
     - Constant-gm beta multiplier, K = 32, M = 4, res_high_po RS, master copy MP3 into NBIAS
   * - pb_startup
     - Injector that sinks current from PG until the core conducts
   * - pb_nmirror
     - NMOS self-biased wide-swing cascode mirror in the Rc form, four sinks, a monitor and two
       outputs that feed PBIAS, drawn
   * - pb_pmirror
     - PMOS self-biased wide-swing cascode mirror in the Rc form, two input units, four sources
       and a monitor, drawn
   * - pb_clamp
     - PD gate with a power-down hold from every PD rise, and the clamps of NG, PG, NBIAS and
       PBIAS
   * - pb_ready
     - MIM timer with a trip level set by a resistor copy of the master, a level guard on a
       replica of the tallest branch, a supply edge detector and a post-dip latch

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
     - high powers down, for 0.15 us or more from each rise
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
``signoff run signoff/pintail_bias.toml`` of 2026-12-26, made by ``make test``. Each row gives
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
     - 0.59624 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK1 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.60365 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK2 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.6698 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK3 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.61922 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC0 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.68844 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC1 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.77725 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC2 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.64156 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC3 to master ratio mismatch, 1 sigma
     - at most 1.5 %
     - 0.70145 %
     - tt, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst sink current change, output swept 0.4 V to 1.4 V
     - at most 1 %
     - 0.22266 %
     - slow
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Master current, 1.6 V to 1.98 V, -40 C to 125 C
     - at least 4, at most 25 uA
     - 6.9445 uA
     - fast_highr temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Master current change, supply 1.6 V to 1.98 V
     - at most 2 %
     - 1.6984 %
     - slow temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output-to-master ratio error, at READY rise and settled, typical
     - at most 2 %
     - 0.30851 %
     - tt temp=27
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output-to-master ratio error, at READY rise and settled
     - at most 4 %
     - 0.72582 %
     - fast temp=27
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - PD release to every output within 1% of final and READY high
     - at most 3 us
     - 2.6125 us
     - slow temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance from its final value when READY rises
     - at most 1 %
     - 0.56953 %
     - fast temp=27
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Power-down supply current
     - at most 1 uA
     - 0.12349 uA
     - fast temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst bias line distance from its rail in power-down
     - at most 100 mV
     - 1.2849 mV
     - fast_highr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Supply current less delivered output currents
     - at most 90 uA
     - 73.658 uA
     - tt temp=27
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Master current after slow and fast supply ramps
     - at least 4 uA
     - 7.0552 uA
     - fast_highr temp=-40 tramp=1e-06
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Start-up injector current after start, share of master
     - at most 0.2 %
     - 0.00019753 %
     - fast_highr temp=125 tramp=1e-06
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Master current peak-to-peak 2 us to 5 us after a supply step
     - at most 0.5 %
     - 0.01435 %
     - fast_highr
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Model against extracted transistors, output current over -40 C to 125 C
     - at most 2 %
     - 1.1169 %
     - fast_highr
     - met on the schematic
     - Verilog-A model fitted at the corner, against extracted mirrors, schematic other cells
   * - ISNK0 ratio mismatch, stretch
     - at most 0.7 %
     - 0.59624 %
     - tt, sigma of 30 samples
     - met on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISNK1 ratio mismatch, stretch
     - at most 0.7 %
     - 0.60365 %
     - tt, sigma of 30 samples
     - met on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISNK2 ratio mismatch, stretch
     - at most 0.7 %
     - 0.6698 %
     - tt, sigma of 30 samples
     - met on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISNK3 ratio mismatch, stretch
     - at most 0.7 %
     - 0.61922 %
     - tt, sigma of 30 samples
     - met on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISRC0 ratio mismatch, stretch
     - at most 0.7 %
     - 0.68844 %
     - tt, sigma of 30 samples
     - met on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISRC1 ratio mismatch, stretch
     - at most 0.7 %
     - 0.77725 %
     - tt, sigma of 30 samples
     - missed on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISRC2 ratio mismatch, stretch
     - at most 0.7 %
     - 0.64156 %
     - tt, sigma of 30 samples
     - met on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - ISRC3 ratio mismatch, stretch
     - at most 0.7 %
     - 0.70145 %
     - tt, sigma of 30 samples
     - missed on the schematic (stretch)
     - extracted mirrors, schematic other cells
   * - Reference device gm*R change from its 27 C value, -40 C to 125 C
     - at most 10 %
     - 3.7038 %
     - tt
     - met on the schematic (stretch)
     - schematic core, fitted into the Verilog-A model
   * - Lowest sink pin voltage with its next-stage load, settled
     - at least 0.4 V
     - 0.73231 V
     - slow_lowr temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Least source pin distance below VDD with its next-stage load, settled
     - at least 0.4 V
     - 0.81605 V
     - slow_lowr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst source current change, output swept VDD - 1.4 V to VDD - 0.4 V
     - at most 1 %
     - 0.44827 %
     - slow temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst sink current change, output swept 0.4 V to 1.4 V, every corner
     - at most 1 %
     - 0.25137 %
     - slow_lowr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Least VSD - VSDsat of MP2 in the core, supply 1.6 V to 1.98 V
     - at least 0.1 V
     - 0.29712 V
     - slow_lowr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Least VDS - VDSsat of the PBIAS feed cascode in pb_nmirror, supply 1.6 V to 1.98 V
     - at least 0.1 V
     - 0.11092 V
     - slow_lowr temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst settled output-to-master ratio error, no mismatch
     - at most 1 %
     - 0.31061 %
     - slow_lowr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - READY fall after PD rises
     - at most 100 ns
     - 5.6284 ns
     - slow temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance from its settled value when READY rises after a 1 us supply ramp
     - at most 1 %
     - 0.40847 %
     - slow_lowr temp=125 tramp=1e-06
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance from its settled value when READY rises after a 1 ms, 10 ms or 50 ms supply ramp
     - at most 1 %
     - 2.1987 %
     - fast_highr temp=-40 tramp=0.05
     - missed on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance when READY rises after a supply ramp from its value settled at that supply
     - at most 1 %
     - 0.40847 %
     - slow_lowr temp=125 tramp=1e-06
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance from its final value when READY rises, every one of 30 mismatch samples
     - at most 1 %
     - 0.37503 %
     - slow_lowr sample 9
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Largest core loop gain over frequency, loop broken at MP2's drains
     - at most 0.9 
     - 0.36219 
     - slow_lowr temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Master current at typical, 1.8 V, 27 C, within 5% of 10 uA
     - at least 9.5, at most 10.5 uA
     - 10.005 uA
     - tt
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Output distance from its final value when READY rises, mean plus three sigma of 30 mismatch samples
     - at most 1 %
     - 0.39544 %
     - slow_lowr, 3sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Output distance from its final value when READY rises, mean of 30 mismatch samples
     - at most 1 %
     - 0.3239 %
     - slow_lowr, mean of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Output distance from its final value when READY rises, sigma of 30 mismatch samples
     - at most 1 %
     - 0.023846 %
     - slow_lowr, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance from its band at any READY rise after a release, a plateau, a slow ramp or under ripple
     - at most 1 %
     - 0.68453 %
     - slow case=15 temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance from its band at any READY rise in supply dips, a PD pulse and a sag
     - at most 1 %
     - 0.67673 %
     - slow case=13 temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Longest time READY stays high with an output out of its band, every supply event
     - at most 2 us
     - 0.906 us
     - slow case=7 temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Highest READY level during a 100 us plateau at 1.3 V on power-up, share of the supply
     - at most 10 %
     - 0.0013792 %
     - fast case=5 temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - READY rise after the later of PD release and the supply reaching its final value
     - at most 5 us
     - 3.904 us
     - fast_highr case=8 temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Lowest READY level under a 50 mV, 1 MHz supply ripple once READY is high, share of the supply
     - at least 90 %
     - 99.898 %
     - slow_lowr case=16 temp=125
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Supply where the first output falls 1% below its value at 1.6 V, falling at 0.04 V/ms
     - at most 1.5 V
     - 1.4714 V
     - slow_lowr case=6 temp=-40
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Reference device gm*RS change from its 27 C value, -40 C to 125 C, every corner
     - at most 10 %
     - 4.5446 %
     - fast
     - met on the schematic
     - schematic core, fitted into the Verilog-A model
   * - ISNK0 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.83649 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK1 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.82931 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK2 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.92762 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISNK3 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.85954 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC0 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.93493 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC1 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 1.0472 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC2 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.86791 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - ISRC3 to master ratio mismatch, 1 sigma, slow -40 C
     - at most 1.5 %
     - 0.94706 %
     - slow, sigma of 30 samples
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Model against transistors, output current over supply 1.6 V to 1.98 V at -40 C, 27 C and 125 C
     - at most 2 %
     - 1.1229 %
     - fast_highr
     - met on the schematic
     - Verilog-A model fitted at the corner, against extracted mirrors, schematic other cells
   * - Model against transistors, worst output current error from PD release, share of final current
     - at most 10 %
     - 88.88 %
     - fast_highr
     - missed on the schematic
     - Verilog-A model fitted at the corner, against extracted mirrors, schematic other cells
   * - Model READY settled high level, share of VDD
     - at least 95 %
     - 99.993 %
     - slow_lowr
     - met on the schematic
     - Verilog-A model fitted at the corner from extracted mirrors, schematic other cells
   * - PD release to every output within 1% of final and READY high, after a PD pulse of 10 ns to 1 us
     - at most 3 us
     - 2.7346 us
     - slow temp=-40 vdd=1.6 width=2e-08
     - met on the schematic
     - extracted mirrors, schematic other cells
   * - Worst output distance from its final value when READY rises after a PD pulse of 10 ns to 1 us
     - at most 1 %
     - 0.68351 %
     - fast temp=-40 vdd=1.98 width=1e-08
     - met on the schematic
     - extracted mirrors, schematic other cells

.. electrical characteristics end

The outputs follow the supply through the master's line change and their own. The table below
gives the change of the outputs from 1.6 V to 1.98 V, per volt, from the macro supply sweeps
that the model bench runs in ``make cards`` (``signoff sim signoff/pintail_bias.toml model
--corner tt,slow,fast,slow_lowr,fast_highr --samples 0 -j 2 --out build/cards``), with every
sink held at 0.9 V and every source at 0.9 V below VDD, extracted mirrors and schematic other
cells. The four outputs of one side agree within 0.01% per V in this run, which has no
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Sinks, -40 C
     - Sinks, 125 C
     - Sources, -40 C
     - Sources, 125 C
   * - tt
     - 4.16 %/V
     - 2.90 %/V
     - 4.46 %/V
     - 3.17 %/V
   * - slow
     - 4.17 %/V
     - 2.85 %/V
     - 4.50 %/V
     - 3.14 %/V
   * - fast
     - 4.21 %/V
     - 3.03 %/V
     - 4.49 %/V
     - 3.29 %/V
   * - slow_lowr
     - 4.69 %/V
     - 3.35 %/V
     - 5.03 %/V
     - 3.68 %/V
   * - fast_highr
     - 3.98 %/V
     - 2.74 %/V
     - 4.25 %/V
     - 2.98 %/V

At 27 C the outputs move by 3.31 %/V (sinks, fast_highr) to 4.26 %/V (sources, slow_lowr).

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
The master settles at 9.93 uA at 1.6 V and at 10.07 uA at 1.98 V, a change of 1.38%. On the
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
1.4 V ISNK0 rises from 10.02 uA to 10.04 uA and ISRC0 from 10.01 uA to 10.02 uA. The other
outputs differ from these by less than 0.01% in this run, which has no mismatch.

5.3 Wake-up
~~~~~~~~~~~

.. figure:: curve_wake_up.png

   PD, READY, the eight output currents and the master after the first PD release at tt,
   27 C, from ``signoff sim signoff/pintail_bias.toml top --corner tt --at temp=27 --samples
   0``, extracted mirrors and schematic other cells.

The injector starts the master about 0.21 us after the release, the sinks reach 10% of their
final current 0.18 us later and the sources 0.44 us after the sinks, once PBIAS has risen.
READY rises 1.87 us after the release, with every output within 0.14% of its final value.

5.4 Ratio error under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: curve_mismatch.png

   Output-to-master ratio error of the 30 fixed-seed mismatch samples at tt, 27 C, from
   ``signoff sim signoff/pintail_bias.toml mismatch --corner tt --samples 30``, extracted
   mirrors and schematic other cells.

Each column holds the 30 samples of one output, and the bar beside it their mean and one
sample sigma. The sigma is 0.60% to 0.67% for the sinks and 0.64% to 0.78% for the sources,
the figures of rows ratio_sigma_snk0 to ratio_sigma_src3. On average the sinks read 0.06% to
0.19% above the master and the sources 0.002% to 0.13% below it.

5.5 Master current against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: curve_temperature.png

   Master current against temperature at tt, slow and fast, from ``signoff sim
   signoff/pintail_bias.toml model --corner tt,slow,fast``. The lines are the whole macro with
   extracted mirrors and schematic other cells, and the points the Verilog-A model fitted at
   each corner.

The master rises with temperature at every corner, from 8.31 uA at -40 C to 12.30 uA at
125 C at tt. The model bench sweeps the macro and the model from -40 C to 125 C in 5 C steps
at the corner supply, with every sink held at 0.9 V and every source at 0.9 V below VDD. The
model's worst output error in this run is 1.04% at tt, 1.07% at slow and 1.05% at fast, each
at ISNK0, -40 C.

6 Power-down and READY
----------------------

6.1 Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

With PD high the clamps hold NG, PG, NBIAS, PBIAS and every other gate net at its rail, the
outputs are off and READY is low. When PD falls the injector starts the core, the mirrors
follow, and the timer of pb_ready runs against a trip level set by a resistor copy of the
master. READY rises when the timer trips, once the level guard of section 6.2 has released,
and falls within a few nanoseconds when PD rises again.

Every PD rise powers the macro down for at least the hold of pb_clamp. A hold node is emptied
on the rise and refilled through res_high_po, and PDB stays low until it has refilled. The hold
reads 146 ns to 297 ns over the corners and 207 ns at tt, 1.8 V, 27 C, from PD's rise to PDB's
in 10 ns pulses of the pulse bench (note READY after a short PD pulse). A PD pulse shorter than
the hold therefore lets the clamps act for the whole hold, and a PD held past the hold releases
at its own fall. The pulse bench pulses PD for 10, 20, 30, 40, 60, 80, 100 and 300 ns and 1 us
with READY high, at every corner, at 1.6 V and 1.98 V and at -40 C and 125 C, through two
inverters of sky130_fd_sc_hd__inv_2 sizes. Its wake-up runs from the release of the pulse at
the pin, so it includes what remains of the hold.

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
     - 1.42 us to 2.61 us
     - at most 3 us
     - slow, -40 C
   * - Worst output distance from its final value when READY rises
     - at most 0.57%
     - at most 1%
     - fast, 27 C
   * - The same, every one of 30 mismatch samples at slow and slow_lowr
     - at most 0.38%
     - at most 1%
     - slow_lowr, sample 9
   * - The same, mean plus three sigma of 30 samples
     - at most 0.40%
     - at most 1%
     - slow_lowr
   * - Release of a PD pulse of 10 ns to 1 us to every output within 1% of final and READY
       high, 1.6 V and 1.98 V
     - 1.38 us to 2.73 us
     - at most 3 us
     - slow, 1.6 V, -40 C, 20 ns
   * - Worst output distance from its final value when READY rises after that pulse
     - at most 0.68%
     - at most 1%
     - fast, 1.98 V, -40 C, 10 ns
   * - READY fall after PD rises
     - 2.3 ns to 5.6 ns
     - at most 100 ns
     - slow, 125 C
   * - Power-down supply current
     - 0.12 uA
     - at most 1 uA
     - fast, 125 C
   * - Worst bias line distance from its rail in power-down
     - at most 1.28 mV
     - at most 100 mV
     - fast_highr, 125 C

6.2 Level guard and supply events
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

READY is a bias-good flag. A level guard in pb_ready, armed from PD release and running at all
times, compares a replica of the tallest branch at a quarter of the master, made taller by a
res_high_po margin, with a short-branch copy of the same current at 0.81 of it. Both take their
gates from a mirror input unit of their own fed by MONP, the monitor output of pb_pmirror. While
the replica falls short the guard holds the timer in reset and pulls READY low, and a floor
sense does the same while the master is starved. The hysteresis is set in volts by switching
part of the margin. A falling-edge detector, a MIM capacitor from VDD into a node held at VSS by
a res_high_po, pulls the guard's node low on a fast supply fall. A rising-edge hold, a MIM
capacitor of its own into a node held at a diode's level, resets the timer while the supply
rises fast and for about 0.5 us after. A latch set when the guard falls with READY high adds MIM to the timer, so READY waits
longer after a dip only. PD clears the latch and empties RH, the node that remembers READY
high and arms the latch, through an nfet on PDI, so no PD pulse leaves the latch set.

The need is the supply at which the first output falls 1% below its value at 1.6 V. The table
below gives the guard's trips against it over 30 mismatch samples, mean and three sigma, from
the slow triangle of the supply bench (``make trips``, that is ``signoff sim benches/trips.toml
supply --corner slow,slow_lowr,fast --at temp=-40,125 --at case=6 --samples 30 -j 8``, schematic
with the mirrors extracted).

.. list-table::
   :header-rows: 1
   :widths: 20 14 18 18 18 12

   * - Corner
     - Need
     - Rising trip, mean + 3 sigma
     - Falling trip, mean
     - Falling trip less need, mean - 3 sigma
     - Hysteresis
   * - slow, -40 C
     - 1.449 V
     - 1.532 V
     - 1.505 V
     - +37.5 mV
     - 8.0 mV
   * - slow, 125 C
     - 1.409 V
     - 1.475 V
     - 1.444 V
     - +17.1 mV
     - 11.2 mV
   * - slow_lowr, -40 C
     - 1.471 V
     - 1.579 V
     - 1.551 V
     - +62.9 mV
     - 8.4 mV
   * - slow_lowr, 125 C
     - 1.469 V
     - 1.559 V
     - 1.528 V
     - +41.1 mV
     - 11.9 mV
   * - fast, -40 C
     - 1.455 V
     - 1.568 V
     - 1.541 V
     - +68.8 mV
     - 8.9 mV
   * - fast, 125 C
     - 1.446 V
     - 1.552 V
     - 1.520 V
     - +56.1 mV
     - 13.1 mV

Every rising trip plus three sigma lies at 1.6 V or below, so READY rises at the lowest supply
of every corner, and every falling trip less three sigma lies above the need. The trip sigma is
6.0 mV to 6.5 mV. In the whole sign-off run of section 4 the need is 1.390 V to 1.471 V over
all five corners at -40 C, 27 C and 125 C (row need, at most 1.50 V, schematic with the mirrors
extracted), above the 1.45 V design target at slow_lowr and at fast, -40 C.

An output is in its band while it lies within 1% of its value settled at the supply present
then and no more than 1% below its value settled at 1.6 V. READY high promises that every
output is in its band, except for at most 2 us after an output leaves it in a supply event. On
a slow fall READY falls at the guard's falling trip, which lies above the need at every corner,
so the outputs are still in their band when READY falls.

The supply bench runs each event below as a case of its own at every corner, at -40 C and
125 C, on the schematic with the mirrors extracted, in the whole sign-off run of section 4.
The table gives the worst figure over those runs. The band figure is the worst output distance from its band when
READY rises, the time out of band is the longest time READY stays high while an output is out
of its band, and the lag runs from the later of PD release and the supply reaching its final
value to READY high.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event
     - Band at READY rise
     - High out of band
     - Lag
   * - PD released at 30%, 50% or 80% of a 1 ms ramp
     - at most 0.63%
     - 0 us
     - 0 us
   * - Plateau of 100 us at 1.3 V on a 1 ms ramp
     - at most 0.63%
     - 0 us
     - 0 us
   * - Ramps of 10 ms and 50 ms to 1.6 V, PD low
     - at most 0.68%
     - 0 us
     - 0 us
   * - Sag to 1.2 V over 2 ms, 100 us there, back over 2 ms
     - at most 0.68%
     - 0 us
     - 0 us
   * - Dips of 20 us to 1.4 V, 1.2 V and 1.0 V with READY high
     - at most 0.47%
     - at most 0.91 us
     - at most 3.90 us
   * - The same dips 200 us after a power-up with PD low
     - at most 0.40%
     - at most 0.91 us
     - at most 3.90 us
   * - Dip of 20 us to 1.3 V with PD high for 1 us in it
     - at most 0.62%
     - at most 0.65 us
     - at most 2.12 us
   * - Ripple of 50 mV at 1 MHz with 10 ns edges above the supply
     - at most 0.44%
     - at most 0.50 us
     - READY stays high
   * - Limit
     - at most 1%
     - at most 2 us
     - at most 5 us

On every ramp, the plateau and the sag READY rises during the supply's rise at the guard's
rising trip, 1.45 V to 1.59 V, with the lag of 0 that this gives, and stays low through the
plateau at 0.0014% of the supply or less. In a dip READY falls within about 1 us of an output
leaving its band and rises 1.5 us to 3.9 us after the supply has returned, with the outputs
within 0.47% of their band. Under the ripple READY holds 99.9% of the supply or more, while the
outputs leave their band by up to about 2% for 0.3 us to 0.5 us after each edge. A supply step
from 1.6 V to 1.98 V in 100 ns drops READY for 0.31 us at fast, -40 C, because the rising-edge
hold resets the timer while the outputs move. That figure was read from a copy of the run deck
of ``signoff sim signoff/pintail_bias.toml loop --corner fast --at temp=-40 --samples 0`` with
READY saved, on the schematic with the mirrors extracted, and no row judges it.

A system that needs the outputs within 1% of their value at the end of a slow ramp to 1.98 V
holds PD high until the supply has settled, and READY then follows the wake-up of section 6.1.
On a 50 ms ramp READY rises at the guard's trip, and the outputs then move 1.67% to 1.76% up
to 1.98 V, so row startup_ready_slow reads up to 2.20% (fast_highr, -40 C) against 1%, out of
reach of any READY that rises below 1.6 V (section 8).

7 Layout
--------

pb_nmirror and pb_pmirror are drawn by Magic Tcl scripts from the same unit sizes as their
schematics. Each mirror places its units as halves in one row, in common-centroid order with
a dummy at each end, and its cascodes in a matching row. pb_nmirror holds the input, four
sinks, the monitor and the two feed units FEED0 and FEED1, and pb_pmirror the two input
units, four sources and the monitor. Every half returns its source through a six-cut via stack
to a metal4 strap over the whole row, which meets the rail at one stack at the row centre, and
a rail-tied shield track lies between every two metal3 tracks. RC sits at one end of each row
between two dummy segments. The pictures below are drawn from the layouts by ``make pictures``.

.. figure:: layout/pb_nmirror.png

   pb_nmirror, NMOS mirror in the Rc form. The MB halves of nfet_01v8 27/5.4 sit along the
   VSS rail, the MC halves of nfet_01v8_lvt 40/1 above them, and RC of res_high_po 1.41/16.9
   at the end of the row.

.. figure:: layout/pb_pmirror.png

   pb_pmirror, PMOS mirror in the Rc form. The MB halves of pfet_01v8 40/4 sit along the VDD
   rail, the MC halves of pfet_01v8 40/0.5 below them, and RC of res_high_po 1.41/8 at the end
   of the row.

The cell sizes below were read with KLayout from the GDS that ``make layout`` writes.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Width
     - Height
   * - pb_nmirror
     - 144.7 um
     - 85.4 um
   * - pb_pmirror
     - 108.1 um
     - 96.7 um

Each layout script prints the drop from every half's source to the star point at 25 uA a
half, from its drawn widths and the kit's sheet and cut resistances. The drops differ by at
most 2.91 uV in pb_nmirror and 1.56 uV in pb_pmirror against 10 uV (rows nmirror_return and
pmirror_return of the mirrors' own configurations, computed from the drawn geometry). Every via on a current path has two cuts or more. The note Mirror layouts,
source return and matching gives the drop tables, the via counts and the coupling table. Both
mirrors pass DRC with the KLayout deck and Magic and match in LVS with netgen in the sign-off
runs of their own configurations, and a check reads each row's column order back from the
extraction and holds its symmetry about the row centre.

In the runs of the mirrors' own configurations in the ``make test`` of section 4, each mirror
extracted alone, a step of 1 V in 10 ns on one output kicks the other outputs of the same
mirror by up to 3.65% in pb_nmirror and 1.30% in pb_pmirror (slow), for about 200 ns, against the 1% of rows
nmirror_kick and pmirror_kick, which are not met (section 8). A load that steps its bias pin
this fast sees the other outputs of the mirror move together for that time.

8 Unmet rows
------------

In the whole sign-off run of section 4 every binding row of the specification is met. The
project rows below are not met, and each stands in signoff/pending with its figure, so the
configurations end in SIGNOFF OPEN. The stretch rows and the design targets below are not met
either, each with its figure from that run. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 16 26 24

   * - Row
     - Limit
     - Figure
     - Status
   * - startup_ready_slow
     - at most 1%
     - 2.20%, fast_highr, -40 C, 50 ms ramp
     - missed, out of reach, pending
   * - model_wake_agreement
     - at most 10%
     - 88.88%, fast_highr
     - missed, pending
   * - nmirror_kick, pb_nmirror alone
     - at most 1%
     - 4.11%, slow
     - missed, pending
   * - pmirror_kick, pb_pmirror alone
     - at most 1%
     - 1.12%, slow
     - missed, pending
   * - ratio_sigma_src1_stretch and ratio_sigma_src3_stretch
     - at most 0.7%
     - 0.777% and 0.701%, tt
     - missed, stretch
   * - Master current change from 1.6 V to 1.98 V, design target
     - 1.5%
     - 1.70%, slow, -40 C
     - row master_line met at 2%, target not reached
   * - Need, design target
     - 1.45 V
     - 1.471 V, slow_lowr, -40 C
     - row need met at 1.50 V, target not reached

The other six ratio stretch rows are met at 0.596% to 0.688%, and the stretch row gmr_drift at
3.70% at tt. The mismatch figures come from the extracted mirrors with the other cells
schematic, and gm RS from the schematic core as fitted into the model. The notes
startup_ready_slow out of reach, Output steps kick the other outputs and Model wake-up give
the cause of each miss and the attempts made. The corner spread of the guard's falling trip
less the need is 50 mV against a 30 mV goal, which no row judges (note READY level guard,
section 15.3).

One planted fault is not counted as caught. Low-threshold reference units MN2 hold READY low at
1.6 V at slow and slow_lowr, so the model bench stops there and the fault's rerun of row
gmr_drift_all reads no value at those corners, although gm RS drifts by 10.69% to 11.65% at
the other three, in that fault's rerun within the run of section 4. The same slip is caught by
row master_nominal, and the fault stands in signoff/pending. The metal-programmable ratios and
spare units are not built, and stand in signoff/pending too.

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
trip at half way, so it settles at VDD and falls within 20 ns of PD.

PD acts through a hold state h as pb_clamp does. h empties while PD has risen and a copy of PD
that lags it by 5 ns has not, and otherwise fills as t_hold dh/dt = 1 - h. The enable u is zero
while PD is high or h lies below 1 - 1/e, so a PD pulse of any width holds the model down for
t_hold from its rise. The model has no event,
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
currents. The hold t_hold is not fitted and stays out of the cards. Its default of 207 ns is
the hold of the schematic at tt, 1.8 V, 27 C, against 146 ns to 297 ns over the corners
(section 6.1).

Each run writes its fit as a card. ``make cards`` runs the bench at every corner, copies the
cards into ``model/card_CORNER.spice``, where they are committed, and writes the tt card into
the module's defaults. The table below gives the main values of the committed cards. They were
fitted by ``signoff sim signoff/pintail_bias.toml model --corner CORNER --samples 0 -j 2``, run
at each corner in turn on the extracted mirrors and the schematic core, start-up, clamp and
READY, and they equal the cards that the whole sign-off run of section 4 fits. The four outputs
of a side share one ratio there, because that run has no mismatch.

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
     - 87.02 kOhm
     - 98.30 kOhm
     - 74.75 kOhm
     - 73.60 kOhm
     - 99.84 kOhm
   * - gm RS at 27 C, gmr0
     - 8.563
     - 8.836
     - 8.192
     - 8.000
     - 9.045
   * - Mobility exponent, beta_exp
     - 1.315
     - 1.264
     - 1.387
     - 1.395
     - 1.260
   * - Master supply slope at 27 C, line
     - 3.74 %/V
     - 3.86 %/V
     - 3.70 %/V
     - 4.00 %/V
     - 3.59 %/V
   * - Source slope against the master at 27 C, line_src
     - 0.20 %/V
     - 0.24 %/V
     - 0.14 %/V
     - 0.19 %/V
     - 0.19 %/V
   * - Supply knee at 27 C, vdd_min and vdd_width
     - 0.995 V, 168 mV
     - 1.025 V, 161 mV
     - 0.986 V, 183 mV
     - 1.099 V, 181 mV
     - 0.907 V, 173 mV
   * - Sink ratio, ratio_snk0 to ratio_snk3
     - 1.0014
     - 1.0017
     - 1.0013
     - 1.0019
     - 1.0013
   * - Source ratio, ratio_src0 to ratio_src3
     - 1.0004
     - 0.9999
     - 1.0008
     - 0.9999
     - 1.0009
   * - Sink state, tau_snk and first stage step_snk
     - 336 ns, 0.79
     - 51 ns, 0.20
     - 281 ns, 0.79
     - 227 ns, 0.79
     - 541 ns, 0.79
   * - Source state, tau_src and onset_src
     - 198 ns, 0.988
     - 42 ns, 0.967
     - 208 ns, 0.960
     - 205 ns, 0.995
     - 352 ns, 0.865
   * - READY timer, tau_ready
     - 2.69 us
     - 3.75 us
     - 2.06 us
     - 2.70 us
     - 2.88 us
   * - Supply current over master, idd_ratio
     - 7.36
     - 7.45
     - 7.31
     - 7.23
     - 7.53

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
     - 1.04%
     - 1.07%
     - 1.05%
     - 1.02%
     - 1.12%
   * - Output error, 1.6 V to 1.98 V, model_supply_agreement, 2%
     - 1.04%
     - 1.11%
     - 1.05%
     - 1.08%
     - 1.12%
   * - Output error over the wake-up, model_wake_agreement, 10%
     - 12.48%
     - 3.11%
     - 10.91%
     - 6.72%
     - 88.88%
   * - READY settled level, model_ready_high, 95% or more
     - 99.996%
     - 99.997%
     - 99.995%
     - 99.993%
     - 99.997%
   * - READY after PD release, macro and model
     - 1.863 us, 1.866 us
     - 2.598 us, 2.600 us
     - 1.431 us, 1.434 us
     - 1.875 us, 1.875 us
     - 1.995 us, 1.993 us

The temperature and supply errors are largest at ISNK0, -40 C, where the effective beta of MN1
leaves the single power law. The wake-up error is largest 0.2 us to 1.0 us after release,
where the outputs rise faster than the model's wake states. At fast_highr the sinks rise from
10% to 90% of their final current between 0.23 us and 0.28 us and reach 99% only at 1.49 us,
which the model's single wake state does not follow, so row model_wake_agreement is missed
there, at tt and at fast (note Model wake-up). The model's READY rises in 8 ns to 16 ns, set by
the simulator's time step, against 2.4 ns to 3.5 ns for the macro's. The cards of section 9.2 were
fitted on an earlier core and are not refitted here, while the model bench fits its own card at
each corner in every run.

A deck loads the model before its netlist is parsed and takes the card of its corner, for
example::

    .control
    pre_osdi pintail_bias.osdi
    .endc
    .include model/card_tt.spice
    ndut vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 pintail_bias_fitted
