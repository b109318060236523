# Design failures

Each entry gives what failed, why, and what was changed. Figures are from the schematic at tt
unless they say otherwise.

## Node coils detuned by the drain capacitance

The first lumped combiner absorbed each cell's drain capacitance with the wrong sign, as
L = 1/(w (1/Z - w C)). The nodes were detuned, the main saw 16 - 103j ohm and the network
passed 26% of the main's power to the load. A shunt capacitance must be cancelled by a smaller
coil, so the procedure now uses L = 1/(w (1/Z + w C)), and the same network passes 65% with the
main alone and 81% at peak.

## Peak-2 losing its mid-node charge every cycle

Peak-2 was first sized at 9 mm for a 0.45 V gate swing. It drew 35 mA from its rail for 22 mA
of fundamental. While the lower device is off, the node between the two devices (about 9 pF)
charges to vcas_p minus a threshold, and the charge is dumped to ground when it turns on again,
which costs C dV f of about 35 mA. The gate swing was raised to 0.75 V and the lower device
narrowed to 3.25 mm, so the node is a third as large.

## Main idle current 50% high

The main replica was first sized at exactly the main's density (6.4 um for 40 uA) and the main
idled at 3.0 mA. The main's lower device sits at about 1.4 V of drain against the replica's
0.7 V, and drain-induced barrier lowering adds current. The replica was widened to 9.6 um,
which gives 2.06 mA at tt.

## Sweep too slow for the budget

The first pa sweep used a 2 ps time step and ten cycles a drive step, and took 104 s with
ideal stand-ins for the input path. A 5 ps step moved the fundamentals by less than 1%, and
eight cycles a step (four measured) are enough because every gate-feed time constant is below
2 ns. With 25 drive steps, one sweep now takes 51 s at tt with every block as transistors.

## DAC sink headroom of 0.105 V

The trim DAC's units keep their current within 2% only down to 0.105 V at tt, against the
0.1 V aimed for. In weak inversion a drain at V falls short of saturation by exp(-V/Ut), which
is already 2.1% at 0.1 V and 27 C. The own rows on peak-2's gate bias use 0.105 V.

## Body current of pfet_g5v0d10v5 between 1 and 4 um

In the ss corners the kit's pfet_g5v0d10v5 sends 13 to 90% of its drain current into the body
for lengths strictly between 1 and 4 um (at L 2, W 10 per finger, 3 V). The first bias_gen
used L 2 cascodes, and its outputs moved 4% with their voltage at ss. Every pfet_g5v0d10v5 in
bias_gen now has L 1 or L 4.

## Peak-1 phase against drive in the splitter

Peak-1's gate capacitance rises from 0.59 pF at 0.09 V of swing to 0.76 pF at 0.9 V, which
swung its lag by more than 40 deg over the top 20 dB of drive. A 192-ohm damping resistor at
the lag node holds the phase between -81 and -97 deg over that range at tt, at the cost of
1.9 mW and a splitter loss of 3.1 dB against the 2 dB budget. The budget is still missed.

## Cascode voltage for the peaks lowered to 1.6 V

To bring the nfet_01v8 stress under 1.98 V at tt, vcas_p was lowered from 1.9 to 1.6 V. The
stress fell only from 2.16 to 2.08 V, because the peak gates swing to -1.1 V when tt is driven
at a rated drive set for ss_hot, while Psat fell from 19.2 to 18.1 dBm. The change was undone,
and the stress stays open.

## Core simulated finger by finger

The first extraction of the drawn core held every finger as a device of its own, 2245 in all,
and a 50 ns transient of the core alone took 15 minutes. A pa sweep on it would have taken
longer than the whole CI budget. layout/merge.tcl now writes each set of parallel fingers of
signoff's extraction as one finger copied N times (m = N, mult = N), with the group's mean
junction areas and perimeters. That leaves 37 devices and every wiring capacitor, and signoff
matches the merged netlist against the schematic before it simulates it. A pa sweep on the
extracted core takes about 30 s at tt. The first merge wrote one device of the summed width
with nf = N, which is not the same circuit (Output stage unstable on the exact extraction).

## Level shift deeper after extraction

The level shifts were drawn as nine units in series, of the schematic's total length. Each
unit brings its own two heads, so the extracted shift was 5 to 6% larger than the schematic's,
peak-2's gate bias at code 8 fell from 0.160 to 0.134 V at ss_hot, and the function row fell
to 16.98 dBm there. LVS compares the summed length, so the schematic now gives the drawn
length (151.7 and 186.7 um in place of 162 and 197 um), and the extracted gate biases agree
with the first cut's within 2 mV.

## Drain-to-mid coupling of the drawn cells

On the extracted core the drain efficiency at 12 dB back-off fell from 24.8% to 15.4% at tt.
The cascode's own drain and mid-node metal, finger next to finger, adds 105 to 320 fF between
them, so each off peak loads its combiner node through its mid node, and the node coils no
longer resonate. Removing those three capacitors from the extraction restored 21.6%. A wider
stripe gap and single rows of upper fingers lowered the coupling by less than 20%, because most
of it lies between the fingers. The design procedure now adds the drain capacitance that the
drawn core and the wires between blocks bring (125, 245 and 369 fF, from benches/drain.sp on the
extracted core at tt) and gives L1 to L3 of 5.001, 3.491 and 1.642 nH in place of 5.752, 4.249
and 1.88 nH. With them the extracted core gives 27.1% at tt and 20.7% at ss_hot.

## Psat at ss_hot on the extracted core

With the combiner retuned, Psat after the trim was 16.975 dBm at ss_hot, because the trim
takes both peaks to code 14 and 15 there, which costs about 1.1 dB against code 8. The rated
drive rule still holds at 0 dBm (0.1 dB of output for 1 dB of drive at code 8). A driver mirror
of 1:150 in place of 1:120 (about 15 mA at tt) gave 17.01 dBm, and 1:200 only 17.04 dBm while it
moved onset1 to 10.16 dB, so the driver now runs at 1:150. The margin is small, and the cause
is the trim running to its end, which the linear input path is meant to remove.

## Linear input path with resized cells, not landed

A reworked input path and resized cells were built as first cuts and run together in the pa
bench at tt on the schematic. The driver used a 700 um amplifier with source degeneration and
an output network that holds drv_out stiff, and the splitter gave each arm its own coupler and
coil with a damped lag node for peak-1. The cells were main 750 um, peak-1 1400 um and peak-2
13000 um at L 0.18. Each peaking replica was a cascode copy of its cell with a source follower
that supplied its DAC's current, and the DACs sank 14 + code units into level shifts of 560 and
249 ohm.

| Figure at tt | Result |
|---|---|
| Gate settling after a drive step | 18.3 ns (peak-2), 8.8 ns (peak-1) |
| Onsets after the trim (codes 5 and 10) | 9.27 and 3.84 dB |
| Untrimmed onset errors | -1.60 and +0.87 dB |
| Gate swings at P_rated (main, peak-1, peak-2) | 0.75, 0.45 and 0.55 V |
| Gate compression at P_rated | 0.48, 2.05 and 1.01 dB |
| Psat after the trim | 14.9 dBm |
| Iq | 28.5 mA |

The bias settled and the trim landed both onsets, but Psat fell from 19.3 to 14.9 dBm. Peak-1's
gate reached only 0.45 V against the 0.85 V that its cell was sized for, so the peaks drew 6 and
7 mA at P_rated where 19 and 30 mA were needed, and the main ran into its knee. Ideal shorts for
the second and third harmonic on every gate raised Psat by only 0.2 dB. A rated drive of +3 dBm
gave 16.8 dBm with 3.1 dB of compression on peak-1's gate, and the trim then ran peak-2 to code
15 (onset2 at 4.86 dB). The splitter has to be designed again around the larger gates, within the
driver's power, before these cells can replace the first cut. The first cut stays.

## Main replica on another model bin

The cascode replica of the main was first drawn as one 6.4 um finger for a cell of 5 um fingers,
and the main idled at 1.45 mA instead of 2.0 mA. The kit's nfet_01v8 model is binned by finger
width, so a replica matches its cell only in the cell's own finger width. With one 5 um finger
the main idled at 2.57 mA, exactly 64 times the replica's 40 uA. The main's lower device is now
100 fingers of 3.2 um and its replica two of them, and the main idles at 2.03 mA at tt and
2.33 mA at ff_hot, where the diode-connected replica gave 2.98 mA.

## Stiff bias moved the peaks earlier

With the stiff DAC the peaking gate biases no longer sag during a sweep, so both peaks turned on
earlier at every code, and at tt the trim ran peak-1 to code 15 with onset1 at 10.46 dB, close to
its 10.5 dB limit. Peak-1's DAC unit was raised from 41 to 53 uA (wref 19.37 to 15.0 um), which
puts its gate at 0.19 V at code 8 and 0.08 V at code 15. The trim now picks codes 5 to 10 for
peak-1 and onset1 at code 8 lies within 0.3 dB of its target at tt. Peak-2 cannot move the same
way, because its gate already meets the sink's headroom at code 8 at ff_hot.

## Replica follower shorted to its cascode

The first layout of the cascode replicas failed LVS with vrep_m joined to ibias_m. The follower's
source strap runs from the vrep spine across to the follower, and with the main's lower rows at
3.2 um the replica cascode's drain strap, which runs to the feed spine, came down to the same
height. layout/core.tcl now moves the follower above the cascode's drain strap wherever the two
would meet.

## Gate wiring detuned the splitter

The first drawn core with gate straps and spines sized by the kit's average current limits put
532 fF on g_p2 and 122 fF on g_p1, against 272 and 59 fF in the earlier layout, and Psat at
ss_hot fell from 17.6 dBm on the schematic to 15.9 dBm. The gate current is alternating, so the
straps and spines are now sized by the kit's RMS limits (6.1 and 14.9 mA/um), which leaves 467 fF
on g_p2. With only the earlier gate capacitance put back, Psat at ss_hot was 17.15 dBm, so the
rest was recovered in the splitter. Lshunt tunes the common node, and a smaller coil tunes it for
the gates' capacitance at full swing. On the extracted core at ss_hot, 1.5, 1.3, 1.2, 1.1, 1.0,
0.9 and 0.8 nH gave 15.9, 17.2, 17.5, 17.7, 17.7, 17.5 and 16.7 dBm, and onset2 fell from 9.0
to 5.9 dB as the coil shrank. Below 1.0 nH the gates are underdriven at P_rated. Lshunt was set
to 1.1 nH, which gave 19.9 dBm at tt and 17.7 dBm at ss_hot, and was changed again for the low
capacitor corner (next entry).

## Function at slow devices with low capacitors

At the crossed corners (`make crossed`), ss at 3.0 V and 85 C with low resistors and capacitors
gave 16.19 dBm in the function bench (code 8, P_rated), against 17.35 dBm at ss_hot with high
ones. The low MIM corner moves the splitter's L-match (Cseries and Lshunt) off its tuning, and
less drive reaches the gates. Lshunt alone recovered only 0.4 dB. Cseries from 19.85 to 21.8 um
with Lshunt at 1.25 nH centres the match between the MIM corners: at those two corners the
function bench gives 17.48 and 17.27 dBm, where 1.2 nH with 21.2 um gave 17.48 and 17.10 dBm and
22.5 um with 1.15 nH gave 17.42 and 16.93 dBm.

## Linear input path for the present cells, not landed

A second linear input path was built for the present cells, with a 25 mA driver (a 500 um
amplifier on a 1:250 mirror), a splitter whose main and peak-2 arms hang off one common node so
that their phases stay together, second-harmonic traps at 4.8 GHz on g_m and g_p2, and a 110-ohm
damping resistor at peak-1's lag node. A pfet_01v8 on g_p2, biased so that its capacitance
falls as the swing grows, was tried first and left out: its capacitance fell by at most 10% of
its own as the swing grew, so cancelling peak-2's 1 pF rise would have needed 8 to 10 pF of
device, which breaks the 2 ns gate feed. The path was sized for the gate swings that ideal gate
sources showed are needed (0.94, 1.07 and 0.84 V), which the tt gates reach at -4 dBm of drive.
With peak-1's DAC made shallower to match (34 uA units), the extracted core gave:

| Figure | tt | ss_hot |
|---|---|---|
| Psat after the trim (dBm) | 19.52 | 17.41 |
| onset2 (dB), with its code | 4.27, code 12 | 4.80, code 15 |
| Gate compression (dB) | 1.50 | 1.67 |
| Peak-1 phase error (deg) | 17.6 | 22.8 |
| Iq (mA, schematic) | 30.0 | |

The rated drive rule does not allow -4 dBm. With this path ss_hot at code 8 gives 16.13, 18.11,
18.99, 19.33 and 19.41 dBm at -6, -4, -2, 0 and +1 dBm of drive, against a small-signal gain of
20.9 dB, so it is 1.5 dB below its small-signal line at 0 dBm, as the first cut was, and the rule
keeps P_rated at 0 dBm. At -2 and -1 dBm onset2 was already 5.5 and 6.4 dB at tt and 6.3 and
7.1 dB at ss_hot, with 2.1 to 3.3 dB of gate compression. The present cells saturate at ss_hot
only with gate swings 3 to 4 dB beyond what the input path can keep linear, so a linear path
alone cannot land onset2 under the rule. The cells must saturate within the linear swing, which
means either wider cells, whose gates the first resized attempt could not drive, or a combiner
sized for less power (the output saturates near 19.4 dBm at ss_hot against the 17 dBm needed),
which changes the procedure's sizes, the core and the splitter together. The path is not landed,
and the product keeps the first cut's driver and splitter.

## Main drain capacitance over its budget

On the extracted core the main's drain carried 341 fF at tt and 353 fF at ss_hot against 350 fF.
Most of it is the g5v0d10v5's own drain junction and the metal between its drain and source
fingers. The main's cascode device was narrowed from 640 to 600 um (finger width 9.375 um, the
replica's cascode likewise), which gives 322 fF at tt and 333 fF at ss_hot, and L1 was retuned
from 5.001 to 5.083 nH. In an exploration deck with ideal gate sources (the one that the onset
study grew from, not kept) the narrower cascode cost 0.06 dB of output and 0.3 points of
efficiency at ss_hot.

## Rail currents that moved between sweeps

Sweeps of the same circuit with 8 and 16 cycles a drive step gave rail currents that differed by
up to 1% at the same step, and not always in the same direction. Each drain rail's coil carries
an RF current of about 26 mA into its supply source, and with a 5 ps time step, which does not
divide the 416.7 ps cycle, a window's average picked up part of it. In a copy of the pa deck held
at P_rated (not kept), averages over single cycles repeated every third cycle, when 250 steps
span three cycles exactly. The pa and tran benches
now step 84 times a cycle, and single-cycle averages of the main rail current then agree to
0.01 mA.

## Cascode voltages sagging under drive

With the gate biases stiff, `make convergence` still moved Psat by 0.11 dB, and Psat at code 8
crept up by about 0.05 dB for each doubling of the step length. A copy of the pa deck held at
P_rated for 200 ns (not kept) showed the cause: vcas_p fell by 90 mV when the drive came on and took about 200 ns to return,
and the output rose by 0.3 dB over that time. Each off peak's mid node swings every cycle, and
its charge is drawn through the cascode devices' gate capacitance from vcas_p and vcas_m, which
were taps of a 240 uA resistor string with 10.8 pF each, more than a kilohm of source impedance.
The settle bench now runs to 300 ns and prints cascode_settle_ns (220 ns at tt, 101 mV of dip).

bias_gen now runs its string at 1.44 mA, and vcas_p is held by a native nfet_05v0_nvt source
follower of 0.6 mA, whose gate comes from a one-tenth copy at the same current density, so that
the tap tracks over process and temperature. The follower sits behind 104 ohm and 16.3 pF,
because the tap carries about 0.5 V peak to peak of RF at P_rated, and a follower that saw it
rectified it and lifted every tap by 0.1 V. More decoupling made it slower (54.6 pF on
vcas_m gave 18.75 ns against 16.25 ns at tt), because the recovery slowed more than the dip
shrank, and less made it faster: with 5.4 pF in place of 10.9 pF on vcas_m and vcas_d, ss_hot
went from 20.0 to 16.25 ns. The cascode voltages now settle within 20 ns at every corner (own row cascode_settle),
bias_gen draws 2.4 mA at tt and 2.7 mA at ff_cold against its 3 mA, and Psat at code 8 moves by
0.01 dB between steps of 8 and 32 cycles. A 2% smaller unit current in peak-1's DAC (reference
18.7 um) then put onset1 at code 8 within 0.05 dB of its target at tt, so the trim no longer
sits between codes 7 and 8 there.

## Peak-1's phase held by a lower-Q lag node

Peak-1's gate phase moved 17 to 34 deg from its target over the top 20 dB of drive on the
extracted core. At tt it was already 12 deg late at 20 dB below P_rated, because Llag was tuned
for about 0.64 pF against a gate of 0.80 pF with its drawn wiring, and it drifted another 16 deg
as the gate grew to 0.96 pF and its conductance fell from 2.3 to 1.2 mS. In a lossy lag node the
drift times the damping power is fixed by the swing and the change of capacitance, so a fixed
MIM at the lag node, retuned to keep peak-1's swing, cut the drift to 3.6 deg either way in a
model of the arm but needed 4.7 V at drv_out against the 2.9 V that the driver gives at P_rated.
Llag is now 5.0 nH, tuned for the gate at mid drive, and Rdamp 80 ohm (two strips in parallel,
because the end contacts of one strip alone give 73 ohm), which brings the loaded Q near 1.
Peak-1's phase now stays within 10 deg of its target at every corner (own row gate_phase). The
figures before this sentence come from probe runs and a small-signal model of the arm made while
it was retuned, which are not kept.

Peak-1's swing at P_rated is about 20% lower, which put onset1 at code 8 about 2 dB late, so
peak-1's DAC units were made 25% smaller (33 uA, a reference of 24.4 um in five fingers of
4.88 um, near the units' 5 um). Three costs remain: Psat at ff_hot is 0.8 dB lower, the
splitter loses 3.8 dB beyond the split at tt against 3.3 dB before (from probes inside the
splitter), and AM-PM at tt is 12 deg against 6 deg, because with peak-1 in phase the output's
phase leads more as the peaking cells turn on. Lshunt and Cseries move AM-PM by only 1 deg. At the crossing of slow devices at 3.0 V and 85 C with low
passives, the function bench fell from 17.92 to 16.97 dBm, because the damped arm lowers
peak-1's drive most where the cells are weak and the MIM capacitors low, and that crossing is
listed under crossed_corners in signoff/pending.

## Stress at the rated drive itself

The nfet_01v8 stress row is judged up to P_rated + 3 dB, and the architecture bounds it with a
driver ceiling just above P_rated. The trimmed ff_hot sweep of the pa bench, cut at the end of
its P_rated step, gives 2.40 V, against 2.50 V up to P_rated + 3 dB, so a ceiling can remove at
most 0.1 V. The peaking gates already
swing about 1.1 V at P_rated, which is what the present cells need (see the onset study), so the
stress needs smaller swings on wider cells, which the input path cannot drive today.

## Lossy-network Psat with equal currents

The design procedure estimated Psat by driving the lossy network with three equal currents
scaled until the highest drain reached the swing. The other two drains then stay short of it,
and the estimate at the slow swing (2.05 V) was 14.5 to 16.1 dBm, against 18.0 dBm from the
extracted core at ss_hot. The procedure now scales each current until its own drain reaches the
swing, which is how the cells saturate, and gives 17.8 dBm at the slow swing with nominal
capacitors, 17.76 dBm with the high capacitors of the slow corners, and 16.89 dBm with low
capacitors. At 2.6 GHz no drive with the fixed phases brings every drain to the swing, and the
procedure says so instead of printing a figure.

## Onset study with linear gates

`make onset-study` drives the three gates of the drawn cells from ideal sine sources, in fixed
ratios and phases, into the real combiner at each corner, and moves each peak's gate bias until
its onset lands on its target, but not below the DAC sink's 0.105 V, which is the deepest bias
that the DAC can set. Such gates are perfectly linear, so the study shows what the cells can do
with any input path. The main swings 0.95 V at P_rated and the cascode voltages are held at 2.5
and 1.9 V. The record is build/records/onset_study.md.

| Peak-2 | Peak-2 swing | onset2 at tt, ss_hot, ff_hot, ss_cold, ff_cold (dB) | Output at ss_hot |
|---|---|---|---|
| 3250 um (present) | 1.02 V | 5.15, 5.06, 6.68, 3.98, 5.55 | 19.3 dBm |
| 6500 um | 0.66 V | 3.50, 3.50, 4.99, 3.50, 3.50 | 17.2 dBm |
| 6500 um | 0.60 V | 3.50, 3.50, 4.94, 3.50, 3.34 | 16.4 dBm |
| 9750 um | 0.57 V | 3.50, 3.50, 4.89, 3.50, 3.14 | 16.3 dBm |
| 13000 um | 0.52 V | 3.50, 3.50, 4.86, 3.50, 3.06 | 15.9 dBm |

With the present cells even linear gates leave onset2 at 5.1 to 6.7 dB at four corners, because
the bias that would land it is below 0 V. A wider peak-2 at a smaller swing lands 3.5 dB at four
corners, but at ff_hot the onset stays at 4.86 to 4.99 dB with the gate at the floor for every
width from 6.5 to 13 mm. There peak-2 reaches its drain knee before P_rated, so its current at
P_rated, and the 5% of it that marks the onset, fall with a deeper bias. The floor cannot move,
because a sink's drain that close to ground is in weak inversion. Meanwhile the smaller swings
starve peak-2 at ss_hot, where its crest is only a third of its swing above its turn-on: going
from 6.5 to 13 mm lowers the output from 17.2 to 15.9 dBm, because the current near threshold
falls faster with the crest than it rises with the width. Within the architecture (one rated
drive for every corner, gate biases set by a current DAC to ground, nfet_01v8 at L 0.15) no
width or swing meets onset2 at ff_hot, and the sizes that come closest leave ss_hot at or below
17.2 dBm with no margin for the input path.

## Quasi-static cell model 1.8 dB optimistic

The first form of kowhai_cell, fitted to DC tables and to the capacitances at 2.4 GHz, gave
22.09 dBm and 34.5% at 12 dB back-off at tt, against 20.26 dBm and 29.3% from the transistors
(model bench, extracted core). Y parameters of the extracted cells showed what it lacked: the
transconductance lags by 32 deg at the main's idle and by 9 to 12 deg at full current, because
the channel current reaches the drain through the cascode's middle node, and peak-2's gate
carries 5.9 mS of loss at rest through the same node. Each term below was added to the model
and fitted from the Y parameters, and the model bench was run again at tt:

| Model | Psat (dBm) | DE at 12 dB back-off (%) | Psat error (dB) | DE error (points) |
|---|---|---|---|---|
| Quasi-static first form | 22.09 | 34.48 | 1.82 | 5.14 |
| Channel delay, falling with current | 21.83 | 31.60 | 1.56 | 2.26 |
| Miller charge through the middle node | 21.79 | 31.39 | 1.53 | 2.05 |
| Lossy share of the gate capacitance | 21.34 | 30.60 | 1.08 | 1.26 |
| Gate capacitance falling above 1 V | 21.25 | 30.36 | 0.99 | 1.02 |
| Gate-drain capacitance below the knee | 21.24 | 29.91 | 0.97 | 0.57 |

The drain efficiency now agrees within 0.6 points, but Psat stays about 1 dB high, so the own
row psat_error (0.3 dB) is missed. At P_rated the model's gates swing 3 to 6% more than the
transistors' and its rail currents are 9 to 14% higher, so the rest lies in the current near the
knee at full drive, where a three-terminal cell cannot follow the middle node. A model with
the middle node as a node of its own, and the upper device sized from its own width, is the
next step.

## Cell model's fit error and beta spread

The weighted RMS current error of the worst cell (peak-2) is 2.9 to 3.7% against the own row's
3%, and the fitted beta per um spreads by 8 to 107% against 20%. Ten forms and fitting orders
were tried on the fit bench's own DC tables, among them an exact series limit in place of the
soft cascode limit, a free theta as velocity saturation, beta fitted first and frozen, the
middle node's drop fed into DIBL, and more restarts of the search. None met either row at
every corner. The data spreads before any fit: the steepest slope of the root of the current
per um against the gate, at 3 V of drain, differs by 19 to 99% between the cells, whose
upper-to-lower width ratios are 1.875, 1.5 and 0.5. At 0.05 V of drain, where the cascode has
no say, the cells agree within 6%. Both rows stay in signoff/pending. The same model with the
middle node as its own node would give a beta of the lower device alone.

## Fitter's DC sweep needing gmin steps

The first DC sweep of the three cells kept bias_gen and the replica loops in the circuit, and
every point needed gmin stepping, 40 to 60 s a sweep at ss_cold and ff_hot. The sweep now holds
every bias port of the core at its rest voltage from an operating point with bias_gen, which
changes nothing for the cells because no DC current flows into the cascode gates, and it takes
1 to 6 s.

## Peak-1's drain capacitance read 4% low

Exciting the three drains at once read peak-1's drain at 577.7 fF against 600.5 fF, because
peak-1 and peak-2 share vcas_p and each one's drain moved the other's cascode gate. The fitter
now excites peak-1 and peak-2 in turn.

## Transitions of the fitted charges collapsing to steps

The first fit of the gate capacitance's fall above 1 V drove its width to zero at peak-2, and
ngspice failed on the model. An unbounded grading exponent of the drain charge had also
crashed ngspice at ss_hot. Every transition of a charge is now held at 50 mV or wider, and the
grading exponent between 0 and 0.95.

## Main drain capacitance shifted by the channel delay

With the channel delay in the model, the drain bench reads the main's drain at 311.1 fF against
321.5 fF (3.2%, own row cap_error at 2%), although the drain capacitance with the gate held is
317.4 against 317.5 fF. In the drain bench the gate rests on its feed, and the drain reaches it
through the gate-drain capacitance and back through the transconductance. The extracted cell's
reverse transfer also has a real part (0.045 mS at rest) and its output conductance is
negative at 2.4 GHz (-0.32 mS), and the model, whose delay sits in the forward path alone, has
neither. The row is listed in signoff/pending.

## Cascode decoupling that made the output stage unstable

The cascode gates were decoupled inside the core and their sources made stiffer, to hold the
ripple of vcas_m and vcas_p within 0.1 V peak to peak at P_rated + 3 dB:

1. About 47 pF on vcas_p and 15 pF on vcas_m, as first estimated, left 0.103 V at tt even with
   the core from its schematic, because the extraction adds drain-to-vcas and mid-to-vcas
   coupling (86 and 85 fF from peak-2).
2. 62 pF on vcas_p and 21 pF on vcas_m in a row of MIM over the cells (core 113764 um2), with
   47 and 9 pF more in bias_gen, a native follower of 2700 um behind about 40 ohm on vcas_p and
   a PMOS follower on vcas_m, met the ripple row at every corner (0.058 to 0.091 V) and every
   settling row. But the stage became unstable: K fell to -381 at ff_cold at the quiescent
   point (locked row stability, 59.6 before) and to -653 to -3580 at four corners with the
   peaks on (own row stability_peaks_on). |S22| rises above 1 between 8.4 and 10 GHz, because
   each cascode's drain couples to its middle node by 99 to 262 fF in the extraction, and with
   its gate held at a near-ideal ground that coupling gives the drain a negative conductance.
   With the core from its schematic K is 922 at ff_cold.
3. Gate resistors of 0.3 ohm on the main's cascode gate and 1.5 to 3 ohm on the peaks', tried
   on a copy of the extraction, restored K (107 to 398 with the peaks on), but at 3 ohm peak-2's
   cascode gate swings 0.34 V peak to peak at ff_cold, so the cell's own gate is no RF ground
   even though the line is.
4. Drain snubbers of 100 ohm and 0.1 pF on the peaks, with the main's gate resistor, restored K
   (129 or more) but lowered the drain efficiency at 12 dB back-off from 29.96 to 27.40% at tt
   and from 23.15 to 19.31% at ss_hot, and Psat by 0.2 to 0.35 dB.
5. Less decoupling, 12 pF on vcas_p in the core with 11 pF in bias_gen behind the 40 ohm
   follower, kept the locked stability row (108 or more) but not stability_peaks_on (-170 at
   ss_cold), and left 0.20 to 0.33 V of ripple.

A resistance-and-capacitance extraction puts 8 to 25 ohm of met1 strap between the vcas port
and each cell's cascode gates, which the capacitance-only extraction of the sign-off leaves out.
In silicon that resistance damps the instability, and it also means that no decoupling on the
line makes the cascode gates RF grounds. The core and bias_gen were therefore kept as before,
and the ripple row cascode_ripple stands in signoff/pending with its figure. These runs were
made on the first merge of the extracted fingers, whose extra loss hid that the core was
unstable without any decoupling as well (next entry).

## Band edges set by the input path

The band row asks for 14% at 12 dB back-off from 2.2 to 2.6 GHz at every corner. A probe of
the transistors at the trimmed codes (extracted core, pa sweep at each carrier) gave 7.0% at
ss_hot and 9.6% at ss_cold at 2.6 GHz, and 16.4% at ff_hot at 2.2 GHz, against 22 to 34% at
2.4 GHz. At ss_hot the splitter's common node falls about 5 dB from 2.4 to 2.6 GHz while the
driver's output falls about 1 dB, because the input L-match and the arms roll off above
2.4 GHz and the high MIM corner lowers the combiner's centre. The gates then lose swing (the
main from 0.89 to 0.76 V, peak-1 from 0.87 to 0.58 V), peak-1 runs short, and the main
saturates early. At the fast corners peak-1 leads the main by 73 to 79 deg at 2.2 GHz where
the network wants about 100 deg, because the lag arm's phase slope runs against the high-pass
lines'. Four retunes were recorded:

1. The combiner centred at 2.4 GHz: the least DE over the band became 11.5% at ss_hot
   (2.6 GHz) and 9.9% at ff_hot (2.2 GHz).
2. The main path and the peak chain centred apart (eleven pairs from 2.2 to 2.5 GHz): ff_hot
   at 2.2 GHz and ss_hot at 2.6 GHz always summed to 23 to 25 points, where both need 14.
3. Peak-1's arm without its shunt coil, with a 10 nH lag coil and about 200 ohm of damping:
   the phase held within 10 deg at both edges, but peak-1's swing fell from 0.87 to 0.73 V and
   ss_hot gave 5.8% at 2.6 GHz.
4. The combiner centred at 2.32 and 2.34 GHz: 7.9 and 8.8% at ss_hot at 2.6 GHz.

With the three gates driven from ideal sources that are flat over the band, a combiner
centred at 2.37 GHz gives at least 17.4% at every corner and carrier, so the row waits for an
input path that is flat to 2.6 GHz. The combiner stays centred at 2.3 GHz, which gives about
equal back-off efficiency at 2.2 GHz with the low MIM corner and at 2.6 GHz with the high one
(design procedure). The row stands in signoff/pending.

## Output stage unstable on the exact extraction

The first merge of the extracted fingers wrote one device of the summed width with nf = N. The
kit's nfet_01v8 and nfet_g5v0d10v5 have fixed body resistors per instance (rbodymod = 1), so
that device put the junctions of all N fingers behind one finger's body network. For sixteen
cascode fingers it reads 4.2 times the drain loss of the fingers in parallel at 2.4 GHz (a deck
like that of the merge test), and across the cells that loss hid what the drawn core does above 6 GHz. With each
set written as one finger copied N times, the ac bench gave a least K of -4342 at tt, -5429 at
ss_cold, -6252 at ss_hot, -2471 at ff_cold and -3364 at ff_hot, and ac_on failed at tt and the
slow corners (-1690 to -8322). Each cascode's drain couples to its middle node by 99, 159 and
262 fF of wiring between its fingers, and with the cascode gate held near an ideal ground the
drain shows a negative conductance from 6 to 10 GHz.

A stopper in series with a cascode gate damps it. Ideal resistors on a copy of the extraction
gave:

1. The main's alone: K stays below 1 at every corner with 3 ohm, and at ss_cold with the peaks
   on with 10 ohm (-1066).
2. All three at 10 ohm: K of 30 or more everywhere, but the drain efficiency at 12 dB back-off
   at tt fell from 31.1 to 28.6% and peak-1's untrimmed onset error rose from 0.93 to 1.04 dB
   against the 1 dB of onset1_centred.
3. Peak-2's alone: 2.5 ohm leaves ss_cold at -367, and 3 ohm or more holds K above 34 at every
   corner with the peaks off and on. At 5 ohm it cost 0.06 dB of Psat and 0.1 point of drain
   efficiency at 12 dB back-off at tt.

The core now draws peak-2's stopper as two met1 segments of 121 by 5 um (res_generic_m1, 6 ohm
at tt, 4.0 ohm at ff_cold and 8.2 ohm at ss_hot) over its drain bus. It carries 19 to 29 mA RMS
at P_rated + 3 dB. K is 32 or more at every corner and at codes 0, 8 and 15 on either DAC,
and 66 or more with the peaks on.

The exact extraction also moved peak-1's onset at code 8 early, by 0.93 dB at tt and 1.95 dB at
ss_cold, where the trim then picked code 14 against the 13 of code1_range, and it left peak-1's
gate 9.8 deg from its phase target at ss_cold against 10 deg. Peak-1's DAC reference went from
24.4 to 22.6 um, which makes its units 8% larger, and the lag coil from 5.0 to 5.2 nH. With
5.0 nH peak-1's gate at ss_cold lagged the main by about 9 deg less than 90 deg at the lowest
drive step and by about 7 deg more at the top of the drive (gate phases of the pa sweep). The
longer coil adds about 2 deg of lag at every step, which balances the two, while 5.3 nH moves
the worst case to the top of the drive (9.8 deg at ss_cold).

`make code-sweep` on the final core gives later spans of 1.97 dB for peak-1 and 1.71 dB for
peak-2 at ss_cold against the trim DAC's 2 dB budget, where the first merge gave 2.22 and
2.10 dB. Peak-2's top codes there reach the DAC sink's headroom, as at ff_hot. The trim still
lands peak-1 at both corners, since code 8 leaves it only 1.07 dB early at ss_cold.

The largest nfet_01v8 stress at ss_cold, the main's gate to its middle node, is 2.02 V on the
exact extraction before these changes, against 1.954 V on the first merge, and the stopper, the
lag coil and the larger DAC units add 0.035 V. nfet_stress stays in signoff/pending with its figures.

## Peak-1's onset against the sweep's step

With peak-2's stopper, the longer lag coil and peak-1's larger DAC units, `make convergence`
at tt gives a trimmed onset1 of 9.41 dB with steps of 32 cycles against 9.68 dB with the CI's
8, 0.27 dB apart against the 0.2 dB bound, at the same codes. At code 8 the longer steps put
peak-1's onset 0.24 dB later, so the trim first picks code 7 and the correction takes it back
to 8. On the first merge of the extracted fingers the same run gave 0.16 dB. The cause has not
been shown. A likely one is that the peaking gate biases settle in 13 ns at tt (bias_settle),
about four CI steps, so during the CI sweep they still trail the drive. Every other figure of
the run holds its bound, and both onsets lie inside the 8.5 to 10.5 dB window.

