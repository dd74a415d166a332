# READY level guard

The level guard of pb_ready holds the READY timer while a replica of the tallest branch falls
short (note READY on a slow supply ramp, section 2). The failures met while it was built are
listed below, each with its cause and fix. Every figure comes from `signoff sim
signoff/pintail_bias.toml` of the supply bench (case 6, the slow triangle, or case 4, the dip)
or of the top bench at the corner named, with pb_ready, pb_core, pb_startup and pb_clamp as
schematics and both mirrors extracted, on the schematic of that step.

## 1 Margin

A replica at the density of a PMOS mirror input unit (MB 5/2 under MC 10/0.5 at one eighth of
the master) with a 0.3 V margin released at 1.457 V and tripped at 1.425 V at tt, 27 C, while
the need was 1.528 V (`--corner tt --at temp=27 --at case=6`). The need is set by the core,
not by the mirror stacks. On the falling triangle the master falls 1% at the same supply as the
sinks. The margin was raised until the trips reached the need, which takes a margin of about
0.3 V, where Pintail-Bias Architecture, section 3, estimated 85 mV.

## 2 Temperature spread of the margin

With the whole margin as I RM, the trips rose with temperature faster than the need. At
slow_lowr, 125 C the guard released at 1.663 V, above the 1.6 V supply of that corner, so READY
would not have risen there, while at slow, -40 C it tripped 11 mV above the need. A floor
current, the VGS of MA1 across RA, now adds to the guard input, and since it falls with
temperature it flattens the spread. A wider PMOS at L of 2 um, which also helped, was later
dropped for the wake-up (section 4).

The replica still releases about 48 mV higher at slow transistors with low RS, -40 C than at
slow, -40 C, where the need rises only 24 mV. This offset holds for PMOS widths from 5 um to
40 um and for floor shares from 0.05 to 0.5. With the rising trip kept 30 mV under 1.6 V at
that corner, the falling trip sits 30 mV below the need at slow, -40 C.

## 3 Mismatch of the comparison

Thirty samples of the top bench at slow, -40 C and at slow_lowr, 125 C
(`--samples 30`) left READY low for the whole run in one and two samples. The PMOS copy into
Q, at about 25 /V of gm / I, gave the comparison a sigma near 5%, against the 8% between the
replica and the short branch. The margin resistor was moved from below the replica PMOS to its
source, with an equal resistor RMCOPY at the source of the copy MQB. The 0.3 V drop now
degenerates the PMOS pair about eightfold. In the next 30-sample runs every sample raised
READY.

## 4 Wake-up

The guard releases once R has slewed to its level and Q has charged through the 8% difference
between the replica copy and the short branch. With MB at 10/2 the wake-up at slow, -40 C rose
from 2.72 us to 2.93 us (`top --corner slow --at temp=-40`). MQC and MYC now have two fingers,
MKOUT2 takes QD instead of Q, and MB is 5/1, which gave 2.67 us with the timer capacitor at
0.6 pF.

A reset inverter with a high threshold cut the dip delay by 0.2 us but slowed the release at
slow, -40 C by 80 ns, so the inverter was restored. A timer capacitor of 0.42 pF brought the
wake-up back, but READY then rose 1.33% from its settled value after the dip at tt, -40 C,
because the timer starts as soon as the guard releases while the outputs still settle from a
67% overshoot. The capacitor is back at 0.6 pF.

## 5 Starved master

A floor comparator that set a quarter of MONN across a resistor against the VGS of an lvt
device switched between 6.4 uA and 7.0 uA of master on the rising triangle at slow, -40 C,
within 10% of the master there, and lower when hot, since the VGS falls with temperature.
These levels were read from a copy of the case 6 run deck with the comparator nets saved,
which is not kept. It was replaced by the floor current of section 2. That current
comes from a loop that needs about 1.2 V, so in a dip to 1.2 V at tt, -40 C, with the master
85% low, the replica fitted under the supply and READY stayed high for the whole 20 us. The
present sense copies one eighth of MONN into RSENSE against the VGS of MF, sized to hold Q
below about 4.5 uA of master at -40 C. In the top bench FLOOR_SENSE sits at 0.76 V at slow,
-40 C and 0.74 V at fast_highr, -40 C, the two lowest masters, well above the VGS at which
MF starts to pull FLOOR_LOW down. In the dip at tt, -40 C READY then fell 0.59 us after the
outputs left their band.

## 6 Dip when hot

At tt, 125 C a dip to 1.2 V leaves the core at 6.8 uA, 45% low. The replica at that current
fits under 1.2 V with a small shortfall, and the monitor currents recover for about 1.5 us
after the edge, so Q falls only 2.9 us to 3.0 us after the outputs leave their band, against
the 2 us of row supply_dip. An NMOS replica stack at three times the current density brought
this to 2.07 us but raised the rising trip at slow_lowr, -40 C to 1.602 V. This row is not met
(section 3 of the note READY on a slow supply ramp).

## 7 Trip spread under mismatch

Over 30 samples the trips move with a sigma of 18 mV to 27 mV (note READY on a slow supply
ramp, section 2), mostly through the margin current, which the copy MGIN0 takes from the MONN
diode of two lvt halves of 4/1. MONN diode halves of 8/2 with MGIN0 at 8/8 cut that pair's
sigma by half, but the longer diode moved the ratio of every MONN copy, the timer's included.
The rising trip at slow_lowr, -40 C rose from 1.568 V to 1.606 V and the wake-up at slow,
-40 C from 2.67 us to 2.76 us (`supply --corner slow_lowr --at temp=-40 --at case=6` and
`top --corner slow --at temp=-40`), so the change was not kept. A larger diode at L of 1 um,
with the guard's input copy alone moved to it, would keep the timer's ratios.

## 8 Margin on the circuit with the PBIAS feed

Once PBIAS was fed by pb_nmirror the need fell, while the rising trip stayed at 1.568 V at
slow_lowr, -40 C. In the whole sign-off run 4 of the 30 mismatch samples at slow_lowr then
never raised READY at 1.6 V, so row ready_under_mismatch read no value. RMARGIN and RMCOPY
were shortened from 275 um to 250 um, which put every rising trip at 1.53 V or less and raised
READY in all 60 samples at slow and slow_lowr. 240 um let the falling trip collapse by 145 mV
at slow_lowr, -40 C, and 258 um left the rising trip there at 1.544 V, too close to 1.6 V for
a trip sigma of 18 mV to 27 mV. The lower margin holds READY to a lower supply, so the dip
figure at tt, 125 C grew from 2.95 us to 4.29 us and READY after the dip at fast, -40 C from
2.81% to 3.67% off (note READY on a slow supply ramp, section 7). Both rows stay unmet.
