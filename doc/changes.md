# Changes to the plan

The first cut on transistors moved the design away from the plan in four places, and the coupling network has changed since. Each is described here as the
plan would describe it; the design review table carries what a review of these changes found.

## Tune and detune lines bypassed at every tap
Every varactor tap of every core carries its own 5.4 pF of MIM to the on-chip vss and reaches its line through
its own small res_high_po. Without an on-chip bypass the lines' only AC return was the board through the 1 nH
package, and the ground bounce at twice the carrier pumped every varactor alike, which held small phase
differences tightly and broke lock near a mean step of 25 degrees. One lumped bypass per line would not survive
the floorplan: the line runs between the cores (about 0.9 nH per 300 um) would leave the taps unbypassed at 2f.
The tap resistors keep the line's feed, which sits between the inner cores, from loading the inner taps more
than the outer ones, because that bowed the zero-detune state by 5 degrees at vtune 0 V.

## Coupling halves at the generator's shortest length
Without the cross capacitors the links' leading coupling phase is no longer cancelled, and only the in-phase
part of the coupling holds the array. The coupling halves are therefore 2.85/0.5 um, about 200 ohm each at tt
(of which about 115 ohm are the contact heads), which is as short as Magic's generator draws them.

## No cross capacitors on the links
The first cut had 98 fF MIMs from p of each element to n of the next, to cancel a leading coupling phase fitted
from steered runs. They made the in-phase state unstable at zero detune at the top of the tune range (see the
design failures), and with the current core the steps at 30 degrees agree within about 2 degrees without them.
Each tank carries two 98 fF MIMs instead, so the frequency plan is unchanged.

## Split detune share
The inner elements carry a share (1 + ksplit)/2 of their detune varactor on the near line. With the links
purely resistive, York's chain gives the middle step 1 + ksplit times the end steps, and ksplit = -0.05 puts the
middle step between the end steps at 30 degrees at tt and slow. What is left is a difference between the two end
steps, of opposite sign at tt and slow, which a small lead on the links splits between the corners (below).

## A small lead on the links
Each coupling half in the core carries a 3 x 3 um MIM (about 20 fF) across it, the end elements' free halves
too, so every link has about 10 fF from tank to tank on each side and every tank sees the same load. In the
in-phase state the MIMs carry nothing, so the zero-detune state and the frequency plan are unchanged. When
steered they add a leading part to the link's current, with a phase of w Rc C (about 3 degrees at tt), which
follows the coupling resistor across the corners. With purely resistive links the end steps at 30 degrees
came apart by 2.2 degrees at slow (step12 the larger) and by 0.6 degrees the other way at tt. The lead moves
the difference the same way at both corners, so its size is set to split it: about 1.2 degrees at tt and slow.
A fixed lead cannot take out a difference whose sign changes from corner to corner, and it costs 1.8 degrees of
steering reach at tt; the amplitude term that makes the difference is the coupling function's, which the plan
takes up at the band centre. The MIMs sit in the core beside their halves, because a capacitor from tank to
tank would need a 300 um run of its own, whose load bowed the zero-detune state by 1.4 degrees.

## Detector: full-swing ports and a two-half mixer
Both ports now give full-swing limiter outputs. The mixer divides each of its four inputs with its own resistive
divider (about 800 ohm Thevenin, no capacitors) to 0 to 0.3 V and is built as two halves: in one half the A port
drives the gates and passes the B port's divided wave, in the other the roles are swapped. Each half has a 1.2 kohm
filter resistor into the common output with 2 pF, so the read time constant is unchanged. The two halves see
opposite gate-to-signal skew, which cancels to first order at every corner. Half-size dummy switches gated in
antiphase take back the charge that the switches inject into the divider nodes. The law stays
phi = 90 (1 - V/V0).

## Varactors behind MIM coupling capacitors
The varactors' gates no longer sit on the tank. Each tank side couples through a 70 x 70 um MIM (about 10 pF)
onto one gate node shared by that side's main varactor (275/0.5) and split detune varactor (166/0.5 in all,
shared as (1 + ksplit)/2 and (1 - ksplit)/2 between the near and far lines). Each gate node is biased at vg
through 540 um of 0.35 um res_high_po (about 0.54 Mohm), so the bias resistors' noise is filtered well below
1 MHz. vg is made once, in the bias cell (next section), and is shared by the four cores, because
separate generators would mismatch by millivolts and vg moves the frequency by 200 to 320 ppm per mV at the
band centre. The zero-detune level of the detune lines is vdetc = vdd - 1.18 V.

## A stiff, quiet gate bias and the band centre moved
vg now comes from a res_high_po divider of about 15 and 29 kohm from vdd, switched to vss by a 20/0.5 um
nfet on the tail rail, with 20 pF of MIM from vg to vdd. It sits near 0.65 vdd (1.17 V at tt, 1.05 V at slow,
1.28 V at fast) behind about 10 kohm, and nothing flows once ibias is removed. The old generator, a small
device sinking 6 uA through 110 kohm, had its own microsecond time constant through the eight gate resistors,
so vg crept 5 mV between 1 and 3 us after enable, which moved every element 0.16%. Its noise was also
amplified from the tail rail, because a mirror device's gm times its load resistor is about ten whatever its
size, and it set the gate-bias term at about -117 dBc/Hz. The divider's noise is that of its 10 kohm only.

The gate resistors stay at 0.54 Mohm. A 20 mV move of the gates' common mode moves an element by 10 to
16 MHz at the band centre (Kv at the gates -679, -773 and -502 MHz/V at tt, slow and fast), so the gate
resistors' own noise sets the
floor on the gate-bias term, and a shorter gate time constant with resistors costs that term about as much
as it gains in settling (see the design failures).

Most of the links' amplitude term within the first microsecond comes from the gate nodes holding their
charge: the varactors rectify the swing, and a change of amplitude moves the gates' mean before the 0.54 Mohm
brings it back. With the gates on 5 kohm, K fell from -0.017 to -0.002 at tt. The gate bias mostly moves the
tune at which the tank reaches 2.44 GHz, because the main varactor's operating point there is set by the
capacitance the tank needs. It still moves K through the detune varactors, which share the gate node and
sit at vg - vdetc: with vg from the divider (1.28 V at fast against 1.39 V before) K went from -0.019 to
-0.028 at fast and from -0.019 to -0.015 at slow (review finding R16-2). The fixed tank MIM was sized on the
steering reach itself: at 10 um square (11.3 before) the band centre sits at a common tune of about 0.40 V
at every corner. The tune range covers 2.40 to 2.48 GHz at tt, slow and fast, but at the crossing of ss,
1.62 V and -40 C with res and cap low it reaches down only to 2.4018 GHz at vtune 0 V (review finding
R16-1), which some fixed capacitance back or a higher vg at low supply would mend.

The `steer` stair now runs to 0.40 V of outer detune a sign in nine levels, each sign in a run of its own from
DC. At 0.25 V several runs ended with the array still locked, so the reach printed was the stair's rather than
the array's, and a second sign that followed the first inside one run carried part of the jump between them
on the varactor gates.

## Standby and off
With en low the sink rail of the followers is held at vss by a small NMOS in the bias cell, so only the
tails' parked current and the bias flow. Once ibias is removed a clamp pulls the tail rail to vss, because
otherwise the rail's 51 pF drains only through the master in subthreshold.

## Test enable
A `test_en` pin joins en in a small test switch per element (a NAND of the two, a 400/0.25 um PMOS header on
the element's A and B ports with 5 pF on the ports' supply, and clamps that hold the ports' outputs at vss
outside test). The ports' coupling nodes are biased through 5.4 kohm instead of 100 kohm, so they return to the
trip point within about 40 ns of test turning on, inside the sequencer's lock wait. The two spare ports
(element 1's A port and element 4's B port) run in test like the others, so every follower sees the same load
in both modes; nothing reads them, and no mixer sits on their outputs.

## A leaner readout
Simulation time of the whole circuit is set by the number of MOSFETs: ngspice spends about 6 us per MOSFET and
Newton iteration here, and the readout held 356 of the 446 MOSFETs of the array, powered or not. The readout is
now 156:

- Each port is the plan's two-inverter limiter per side: the filter into a low-Vt inverter (4/0.15 and
  8/0.35 um) biased at the replica's trip point, then a second inverter of the same sizes, AC-coupled through
  50 fF and 46 kohm and biased at the same trip point, which drives the mixer. The third and fourth stages and
  the cross-coupled latches are gone (10 MOSFETs a port, was 26). The filters, the coupling capacitors, the
  5.4 kohm returns and the replica are unchanged.
- The test mux is a two-level tree of low-Vt nfet switches (32/0.15 um), with en on the second-level gates, so
  every channel passes two switches (16 MOSFETs, was 44). The detector levels stay below 0.4 V, where an nfet
  alone conducts well at every corner.
- One test switch per element powers both of its ports (36 MOSFETs, was 72 with one per port), and the spare
  mixer is gone.

The production-test readout's accuracy (row 5) is still open and is not judged by this change.

## Ports that power up within the ratings
With en and test_en rising together, the followers' outputs fall by about half a volt as their sinks turn on,
and the 7.2 pF coupling capacitors carried that step below ground at the limiter inputs while the port supply
was already up. Each port now couples through 25x25 MIM (1.3 pF), so its input follows the trip node within
7 ns, and its replica's 7.2 pF bypass is split between the port supply (60x28) and ground (60x32), so the trip
node starts at its share of the supply instead of charging from zero. The test switch takes en and test_en
through 3.5/0.35 res_high_po into 14x14 MIM to its local ground, so its gates follow the chip's ground ripple
rather than the tester's level. `stress` judges all three.

## Off with en left high
The bias cell's enb, which every core and test switch takes as its enable, is now en and not boff: a NOR of
en's inverse and the bias-absent flag. With ibias removed the cores park and the ports lose their supply even
if the tester leaves en and test_en high, so off means ibias removed whatever the logic pins do.
