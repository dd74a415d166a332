* ============================================================================
* check.spice    Behavioural model at its tt defaults, asserted
* ============================================================================

* The OSDI library must be loaded before the netlist is parsed, because the
* .model card names its module.
.control
pre_osdi build/model/pintail_bias.osdi
.endc

* ----------------------------------------------------------------------------
* Supply and PD
* ----------------------------------------------------------------------------
vsupply  vdd    0  1.8
vload    vload  0  1.8

* PD stays low for the DC analyses, and the transient sets its own waveform.
vpd      pd     0  pwl(0 0  20u 0)

* ----------------------------------------------------------------------------
* Output loads, sinks at 0.9 V and sources at VDD - 0.9 V
* ----------------------------------------------------------------------------
* The source bias follows the sink bias down from a load supply of its own,
* so that one sweep moves both and vsupply reads the VDD pin alone.
vsink_bias    sink_bias  0            0.9
esource_bias  vload      source_bias  sink_bias  0  1

vmsnk0  sink_bias  isnk0        0
vmsnk1  sink_bias  isnk1        0
vmsnk2  sink_bias  isnk2        0
vmsnk3  sink_bias  isnk3        0
vmsrc0  isrc0      source_bias  0
vmsrc1  isrc1      source_bias  0
vmsrc2  isrc2      source_bias  0
vmsrc3  isrc3      source_bias  0

* logic input on READY
cready  ready  0  50f

* ----------------------------------------------------------------------------
* Model at its defaults, which are the tt card
* ----------------------------------------------------------------------------
N1  vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pbm
.model pbm pintail_bias

.control
set num_threads=1
set width=200

* Tighten reltol, because at the default a sweep point on the knee stops one
* Newton step short and reads the output about 1e-4 off its equation.
option reltol=1e-6

save @n1[imaster] v(sink_bias) v(pd) v(ready) i(vsupply)
save i(vmsnk0) i(vmsnk1) i(vmsnk2) i(vmsnk3) i(vmsrc0) i(vmsrc1) i(vmsrc2) i(vmsrc3)

* Each check prints its figure and its limits, and counts a failure. A
* measure that fails keeps the value set before it, which lies outside
* every limit, so a missing figure fails too.
let failures = 0

* ----------------------------------------------------------------------------
* 1  Master and outputs at 27 C and over temperature
* ----------------------------------------------------------------------------
echo
echo "1 master and outputs, tt, 1.8 V"
option temp=27
op
let master_ua = @n1[imaster] * 1e6
if (master_ua < 9.5) | (master_ua > 10.5)
  echo "check master at 27 C: $&master_ua uA, 9.5 to 10.5 expected, FAILED"
  let failures = failures + 1
else
  echo "check master at 27 C: $&master_ua uA, 9.5 to 10.5, ok"
end

* Every output copies the master at a ratio of 1
let ratios = vector(8)
let ratios[0] = i(vmsnk0) / @n1[imaster]
let ratios[1] = i(vmsnk1) / @n1[imaster]
let ratios[2] = i(vmsnk2) / @n1[imaster]
let ratios[3] = i(vmsnk3) / @n1[imaster]
let ratios[4] = i(vmsrc0) / @n1[imaster]
let ratios[5] = i(vmsrc1) / @n1[imaster]
let ratios[6] = i(vmsrc2) / @n1[imaster]
let ratios[7] = i(vmsrc3) / @n1[imaster]
let ratio_low  = minimum(ratios)
let ratio_high = maximum(ratios)
if (ratio_low < 0.98) | (ratio_high > 1.02)
  echo "check output to master at 27 C: $&ratio_low to $&ratio_high, 0.98 to 1.02 expected, FAILED"
  let failures = failures + 1
else
  echo "check output to master at 27 C: $&ratio_low to $&ratio_high, 0.98 to 1.02, ok"
end

dc temp -40 125 5
let master_low_ua  = minimum(@n1[imaster]) * 1e6
let master_high_ua = maximum(@n1[imaster]) * 1e6
if (master_low_ua < 4) | (master_high_ua > 25)
  echo "check master, -40 C to 125 C: $&master_low_ua to $&master_high_ua uA, 4 to 25 expected, FAILED"
  let failures = failures + 1
else
  echo "check master, -40 C to 125 C: $&master_low_ua to $&master_high_ua uA, 4 to 25, ok"
end
option temp=27

* ----------------------------------------------------------------------------
* 2  Output current against output voltage
* ----------------------------------------------------------------------------
echo
echo "2 outputs against their pin voltages, 27 C"
dc vsink_bias 0 1.4 0.02

* points 0.02, 0.4, 0.9 and 1.4 V
let sink_change_pct   = abs(i(vmsnk0)[70] / i(vmsnk0)[20] - 1) * 100
let source_change_pct = abs(i(vmsrc0)[70] / i(vmsrc0)[20] - 1) * 100
if (sink_change_pct > 1) | (source_change_pct > 1)
  echo "check change 0.4 V to 1.4 V: sink $&sink_change_pct %, source $&source_change_pct %, 1 at most, FAILED"
  let failures = failures + 1
else
  echo "check change 0.4 V to 1.4 V: sink $&sink_change_pct %, source $&source_change_pct %, 1 at most, ok"
end

let sink_knee   = i(vmsnk0)[1] / i(vmsnk0)[45]
let source_knee = i(vmsrc0)[1] / i(vmsrc0)[45]
if (sink_knee > 0.5) | (source_knee > 0.5)
  echo "check share at 20 mV: sink $&sink_knee, source $&source_knee, 0.5 at most, FAILED"
  let failures = failures + 1
else
  echo "check share at 20 mV: sink $&sink_knee, source $&source_knee, 0.5 at most, ok"
end

* ----------------------------------------------------------------------------
* 3  Supply
* ----------------------------------------------------------------------------
echo
echo "3 outputs against supply, 27 C"
dc vsupply 0.9 1.98 0.02

* points 1.0, 1.6, 1.8 and 1.98 V
let sink_supply_pct   = (i(vmsnk0)[54] / i(vmsnk0)[35] - 1) * 100
let source_supply_pct = (i(vmsrc0)[54] / i(vmsrc0)[35] - 1) * 100
if (sink_supply_pct < 0) | (sink_supply_pct > 3) | (source_supply_pct < 0) | (source_supply_pct > 3)
  echo "check change 1.6 V to 1.98 V: sink $&sink_supply_pct %, source $&source_supply_pct %, 0 to 3 expected, FAILED"
  let failures = failures + 1
else
  echo "check change 1.6 V to 1.98 V: sink $&sink_supply_pct %, source $&source_supply_pct %, 0 to 3, ok"
end

* The macro's master at 1.0 V is 0.63 of its value at 1.8 V in the model
* bench's tt run, schematic core and extracted mirrors, at 27 C.
* Check both sides, so that a missing knee and a knee moved up both fail.
let master_low_supply = @n1[imaster][5] / @n1[imaster][45]
if (master_low_supply < 0.5) | (master_low_supply > 0.75)
  echo "check master at 1.0 V: $&master_low_supply of its value at 1.8 V, 0.5 to 0.75 expected, FAILED"
  let failures = failures + 1
else
  echo "check master at 1.0 V: $&master_low_supply of its value at 1.8 V, 0.5 to 0.75, ok"
end

* ----------------------------------------------------------------------------
* 4  Power-down, wake-up and READY
* ----------------------------------------------------------------------------
echo
echo "4 transient, PD released at 5 us and asserted at 15 us, 27 C"
alter @vpd[pwl] = [ 0 1.8  5u 1.8  5.001u 0  15u 0  15.001u 1.8 ]
tran 1n 20u 0 5n
let ipin_na   = -i(vsupply) * 1e9
let isnk0_ua  = i(vmsnk0) * 1e6
let isrc0_ua  = i(vmsrc0) * 1e6

let idd_pd_na      = 1e30
let isnk0_pd_ua    = 1e30
let isnk0_final_ua = -1e30
let isrc0_final_ua = -1e30
let ready_high     = -1e30
let ready_low      = 1e30
let isrc0_early_ua = 1e30
let snk_half_us    = -1e30
let src_half_us    = -1e30
let ready_us       = -1e30
let isnk0_ready_ua = -1e30
let isrc0_ready_ua = -1e30
let ready_fall_ns  = 1e30

meas tran idd_pd_na       avg  ipin_na   from=1u    to=4.9u
meas tran isnk0_pd_ua     find isnk0_ua  at=4.9u
meas tran isnk0_final_ua  find isnk0_ua  at=14.9u
meas tran isrc0_final_ua  find isrc0_ua  at=14.9u
meas tran ready_high      find v(ready)  at=14.9u
meas tran ready_low       find v(ready)  at=4.9u
meas tran isrc0_early_ua  find isrc0_ua  at=5.8u

let isnk0_share = isnk0_ua / isnk0_final_ua
let isrc0_share = isrc0_ua / isrc0_final_ua
meas tran snk_half        trig v(pd) val=0.9 fall=1  targ isnk0_share val=0.5 rise=1
meas tran src_half        trig v(pd) val=0.9 fall=1  targ isrc0_share val=0.5 rise=1
meas tran ready_time      trig v(pd) val=0.9 fall=1  targ v(ready) val=0.9 rise=1
meas tran isnk0_ready_ua  find isnk0_ua  when v(ready)=0.9 rise=1
meas tran isrc0_ready_ua  find isrc0_ua  when v(ready)=0.9 rise=1
meas tran ready_fall      trig v(pd) val=0.9 rise=1  targ v(ready) val=0.9 fall=1
let snk_half_us   = snk_half * 1e6
let src_half_us   = src_half * 1e6
let ready_us      = ready_time * 1e6
let ready_fall_ns = ready_fall * 1e9

if idd_pd_na > 1000
  echo "check VDD current in PD: $&idd_pd_na nA, 1000 at most, FAILED"
  let failures = failures + 1
else
  echo "check VDD current in PD: $&idd_pd_na nA, 1000 at most, ok"
end

if abs(isnk0_pd_ua) > 1e-3
  echo "check sink current in PD: $&isnk0_pd_ua uA, 0.001 at most, FAILED"
  let failures = failures + 1
else
  echo "check sink current in PD: $&isnk0_pd_ua uA, 0.001 at most, ok"
end

* The sources start after the sinks, so a source is still off 0.8 us after
* release while every sink conducts.
let source_early = isrc0_early_ua / isrc0_final_ua
if source_early > 0.05
  echo "check source 0.8 us after release: $&source_early of final, 0.05 at most, FAILED"
  let failures = failures + 1
else
  echo "check source 0.8 us after release: $&source_early of final, 0.05 at most, ok"
end

let source_lag_us = src_half_us - snk_half_us
if (snk_half_us < 0.1) | (snk_half_us > 1.5) | (source_lag_us < 0.2)
  echo "check half current: sink at $&snk_half_us us, source $&source_lag_us us later, sink 0.1 to 1.5 and lag 0.2 at least expected, FAILED"
  let failures = failures + 1
else
  echo "check half current: sink at $&snk_half_us us, source $&source_lag_us us later, ok"
end

if (ready_us < 1.5) | (ready_us > 2.7)
  echo "check READY after release: $&ready_us us, 1.5 to 2.7 expected, FAILED"
  let failures = failures + 1
else
  echo "check READY after release: $&ready_us us, 1.5 to 2.7, ok"
end

let sink_at_ready_pct   = abs(isnk0_ready_ua / isnk0_final_ua - 1) * 100
let source_at_ready_pct = abs(isrc0_ready_ua / isrc0_final_ua - 1) * 100
if (sink_at_ready_pct > 1) | (source_at_ready_pct > 1)
  echo "check outputs at READY: sink $&sink_at_ready_pct %, source $&source_at_ready_pct % from final, 1 at most, FAILED"
  let failures = failures + 1
else
  echo "check outputs at READY: sink $&sink_at_ready_pct %, source $&source_at_ready_pct % from final, 1 at most, ok"
end

let ready_high_pct = ready_high / 1.8 * 100
let ready_low_pct  = ready_low / 1.8 * 100
if (ready_high_pct < 95) | (ready_low_pct > 5)
  echo "check READY level: $&ready_high_pct % of VDD awake, $&ready_low_pct % in PD, 95 and 5 expected, FAILED"
  let failures = failures + 1
else
  echo "check READY level: $&ready_high_pct % of VDD awake, $&ready_low_pct % in PD, ok"
end

if ready_fall_ns > 100
  echo "check READY fall after PD: $&ready_fall_ns ns, 100 at most, FAILED"
  let failures = failures + 1
else
  echo "check READY fall after PD: $&ready_fall_ns ns, 100 at most, ok"
end

* ----------------------------------------------------------------------------
* 5  PD pulse of 10 ns with READY high
* ----------------------------------------------------------------------------
echo
echo "5 transient, PD released at 5 us and pulsed for 10 ns at 15 us, 27 C"
alter @vpd[pwl] = [ 0 1.8  5u 1.8  5.001u 0  15u 0  15.001u 1.8  15.01u 1.8  15.011u 0 ]
tran 1n 20u 0 5n
let isnk0_ua  = i(vmsnk0) * 1e6
let isrc0_ua  = i(vmsrc0) * 1e6

let isnk0_held_ua       = 1e30
let isnk0_pulse_ua      = -1e30
let ready_pulse_low     = 1e30
let pulse_ready_us      = -1e30
let isnk0_pulse_rdy_ua  = -1e30
let isrc0_pulse_rdy_ua  = -1e30
let isrc0_pulse_end_ua  = -1e30

meas tran isnk0_held_ua       find isnk0_ua  at=15.15u
meas tran isnk0_pulse_ua      find isnk0_ua  at=14.9u
meas tran isrc0_pulse_end_ua  find isrc0_ua  at=19.9u
meas tran ready_pulse_low     find v(ready)  at=15.1u
meas tran pulse_ready         trig v(pd) val=0.9 fall=2  targ v(ready) val=0.9 rise=2
meas tran isnk0_pulse_rdy_ua  find isnk0_ua  when v(ready)=0.9 rise=2
meas tran isrc0_pulse_rdy_ua  find isrc0_ua  when v(ready)=0.9 rise=2
let pulse_ready_us = pulse_ready * 1e6

* The hold keeps the macro down for t_hold from the PD rise, so the sink is
* still off 140 ns after the release.
let sink_held = isnk0_held_ua / isnk0_pulse_ua
let ready_pulse_low_pct = ready_pulse_low / 1.8 * 100
if (sink_held > 0.01) | (ready_pulse_low_pct > 5)
  echo "check hold after a 10 ns pulse: sink $&sink_held of settled, READY $&ready_pulse_low_pct % of VDD, 0.01 and 5 at most expected, FAILED"
  let failures = failures + 1
else
  echo "check hold after a 10 ns pulse: sink $&sink_held of settled, READY $&ready_pulse_low_pct % of VDD, ok"
end

let sink_pulse_pct   = abs(isnk0_pulse_rdy_ua / isnk0_pulse_ua - 1) * 100
let source_pulse_pct = abs(isrc0_pulse_rdy_ua / isrc0_pulse_end_ua - 1) * 100
if (pulse_ready_us < 1.5) | (pulse_ready_us > 3) | (sink_pulse_pct > 1) | (source_pulse_pct > 1)
  echo "check READY after a 10 ns pulse: $&pulse_ready_us us, sink $&sink_pulse_pct %, source $&source_pulse_pct % from final, 1.5 to 3 and 1 at most expected, FAILED"
  let failures = failures + 1
else
  echo "check READY after a 10 ns pulse: $&pulse_ready_us us, sink $&sink_pulse_pct %, source $&source_pulse_pct % from final, ok"
end

* ----------------------------------------------------------------------------
* Verdict
* ----------------------------------------------------------------------------
echo
if failures > 0
  echo "model check: $&failures checks failed"
  quit 1
end
echo "model check: every check passed"
quit 0
.endc

.end
