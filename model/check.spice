* ============================================================================
* check.spice    Behavioural model against its equations at tt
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
* Model at its tt defaults
* ----------------------------------------------------------------------------
N1  vdd 0 pd ready isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3  pbm
.model pbm pintail_bias

.control
set num_threads=1
set width=200

* Tighten reltol, because at the default a sweep point on the knee stops one
* Newton step short and reads the output about 1e-4 off its equation.
option reltol=1e-6

save @n1[imaster] v(sink_bias) v(pd) v(ready) v(n1#wake) i(vsupply)
save i(vmsnk0) i(vmsnk1) i(vmsnk2) i(vmsnk3) i(vmsrc0) i(vmsrc1) i(vmsrc2) i(vmsrc3)

* ----------------------------------------------------------------------------
* 1  Master and outputs against temperature
* ----------------------------------------------------------------------------
echo
echo "1 master and outputs against temperature, dc temp sweep"
dc temp -40 125 15
let imaster_ua = @n1[imaster] * 1e6
let isnk0_ua   = i(vmsnk0) * 1e6
let isnk1_ua   = i(vmsnk1) * 1e6
let isnk2_ua   = i(vmsnk2) * 1e6
let isnk3_ua   = i(vmsnk3) * 1e6
let isrc0_ua   = i(vmsrc0) * 1e6
let isrc1_ua   = i(vmsrc1) * 1e6
let isrc2_ua   = i(vmsrc2) * 1e6
let isrc3_ua   = i(vmsrc3) * 1e6
print imaster_ua isnk0_ua isnk1_ua isnk2_ua isnk3_ua isrc0_ua isrc1_ua isrc2_ua isrc3_ua

* The same figures with the circuit temperature set before each operating point
echo
echo "1 master and outputs with option temp"
foreach celsius -40 27 125
    option temp=$celsius
    op
    let imaster_ua = @n1[imaster] * 1e6
    let isnk0_ua   = i(vmsnk0) * 1e6
    let isrc0_ua   = i(vmsrc0) * 1e6
    echo "temp $celsius C  imaster_ua $&imaster_ua  isnk0_ua $&isnk0_ua  isrc0_ua $&isrc0_ua"
end
option temp=27

* ----------------------------------------------------------------------------
* 2  Output current against output voltage
* ----------------------------------------------------------------------------
* altermod sets only the first parameter it is given, so each takes its own.
foreach lambda 0 0.01
    altermod pbm lambda_snk=$lambda
    altermod pbm lambda_src=$lambda
    echo
    echo "2 output current against output voltage, lambda $lambda /V"
    dc vsink_bias 0 1.4 0.02
    let isnk0_ua = i(vmsnk0) * 1e6
    let isrc0_ua = i(vmsrc0) * 1e6

    * points 0, 0.04, 0.08, 0.16, 0.4, 0.9 and 1.4 V
    foreach index 0 2 4 8 20 45 70
        let volts  = v(sink_bias)[$index]
        let sink   = isnk0_ua[$index]
        let source = isrc0_ua[$index]
        echo "v $&volts V  isnk0_ua $&sink  isrc0_ua $&source"
    end

    let sink_change_pct   = (isnk0_ua[70] / isnk0_ua[20] - 1) * 100
    let source_change_pct = (isrc0_ua[70] / isrc0_ua[20] - 1) * 100
    echo "0.4 V to 1.4 V  sink_change_pct $&sink_change_pct  source_change_pct $&source_change_pct"
end
altermod pbm lambda_snk=0
altermod pbm lambda_src=0

* ----------------------------------------------------------------------------
* 3  Power-down, wake-up and READY
* ----------------------------------------------------------------------------
echo
echo "3 transient, PD released at 5 us and asserted at 15 us"
alter @vpd[pwl] = [ 0 1.8  5u 1.8  5.001u 0  15u 0  15.001u 1.8 ]
tran 1n 20u 0 5n
let ipin_na   = -i(vsupply) * 1e9
let idd_ua    = (-i(vsupply) - i(vmsrc0) - i(vmsrc1) - i(vmsrc2) - i(vmsrc3)) * 1e6
let isnk0_ua  = i(vmsnk0) * 1e6
let isrc0_ua  = i(vmsrc0) * 1e6

* VDD pin current in PD, and awake less the delivered source currents
meas tran idd_pd_na       avg  ipin_na   from=1u    to=4.9u
meas tran idd_pd_again_na find ipin_na   at=19.9u
meas tran isnk0_pd_ua     find isnk0_ua  at=4.9u
meas tran idd_awake_ua    find idd_ua    at=14.9u
meas tran isnk0_awake_ua  find isnk0_ua  at=14.9u
meas tran isrc0_awake_ua  find isrc0_ua  at=14.9u

* wake-up time constant, to 1 - 1/e of the settled output
let isnk0_share = isnk0_ua / isnk0_awake_ua
let isrc0_share = isrc0_ua / isrc0_awake_ua
meas tran tau_isnk0       trig v(pd) val=0.9 fall=1  targ isnk0_share val=0.632121 rise=1
meas tran tau_isrc0       trig v(pd) val=0.9 fall=1  targ isrc0_share val=0.632121 rise=1

* READY against the wake state
meas tran ready_rise      trig v(pd) val=0.9 fall=1  targ v(ready) val=0.9 rise=1
meas tran wake_at_ready   find v(n1#wake)  when v(ready)=0.9 rise=1
meas tran ready_fall      trig v(pd) val=0.9 rise=1  targ v(ready) val=0.9 fall=1
.endc

.end
