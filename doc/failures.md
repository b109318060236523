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
