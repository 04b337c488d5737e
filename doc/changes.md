# Changes to the plan

The first cut on transistors moved the design away from the plan in four places. Each is described here as the
plan would describe it; the design review table carries what a review of these changes found.

## Tune and detune lines bypassed on chip
Each of vtune, vdet1 and vdet4 carries about 20 pF of MIM to the on-chip vss. Without it the lines' only AC
return was the board through the 1 nH package, and the ground bounce at twice the carrier pumped every varactor
alike. That acted as a strong common coupling of the doubled phase, which held small phase differences tightly
and broke lock near a mean step of 25 degrees. The 100 ohm sources now see about 30 pF, so a line settles in
about 3 ns.

## Lagging cross capacitors on the links
The cores show a leading coupling phase of about 45 degrees (fitted from steered runs at tt), which makes the
step next to the element whose detune line rises the largest and lowers the lock boundary. A 98 fF MIM from p of
each element to n of the next, and from n to p, adds a lagging part to each link that cancels it. Each end element
carries one such capacitor across its own tank, so every element sees the same load, and the fixed tank MIM was
reduced from 16.2 to 12.5 um square to keep the frequency.

## Split detune share
With the coupling phase cancelled, the inner elements want almost no share of the outer detune. The share is
ksplit = -0.1 (the inner elements carry 45% of their detune varactor on the near line and 55% on the far one).

## Detector: full-swing ports and a two-half mixer
Both ports now give full-swing limiter outputs. The mixer divides each of its four inputs with its own resistive
divider (about 800 ohm Thevenin, no capacitors) to 0 to 0.3 V and is built as two halves: in one half the A port
drives the gates and passes the B port's divided wave, in the other the roles are swapped. Each half has a 1.2 kohm
filter resistor into the common output with 2 pF, so the read time constant is unchanged. The two halves see
opposite gate-to-signal skew, which cancels to first order at every corner. Half-size dummy switches gated in
antiphase take back the charge that the switches inject into the divider nodes. The law stays
phi = 90 (1 - V/V0).

## Test enable
A `test_en` pin joins en in a small test switch per element (a NAND of the two, a 400/0.25 um PMOS header on
the element's A and B ports with 5 pF on the ports' supply, and clamps that hold the ports' outputs at vss
outside test). The ports' coupling nodes are biased through 5.4 kohm instead of 100 kohm, so they return to the
trip point within about 40 ns of test turning on, inside the sequencer's lock wait.
