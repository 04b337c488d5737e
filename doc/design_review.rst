Design review
=============

The plan was reviewed before any design work by readers who had no part in it and had only the
specification and the plan. They worked concrete cases through it by hand (headroom, range, start-up
and stability at the worst corner, the logic's sequences, the CPU time of the longest run) and reported
only faults they could show. A second reading found R11 to R13, and the changed plan was read once more
by a reader who had not written the fixes (R14 to R18). The first cut on transistors changed the plan in four
places (bypassed tune and detune lines, lagging cross capacitors on the links, ksplit = -0.1, a two-half
resistive-divider mixer). One more reader who had no part in those changes worked cases through them by hand
(C1 to C5); those rows have no fix yet unless the row says so. A review of the first circuit's netlists, benches
and run folders at tt, slow and fast found D1 to D4, and its `tune` waveforms showed Z1; the plan's modes and
device ratings that answer them were read once more by a reader who had no part in them (M1 to M4). The changed
design (MIM-coupled varactors with a shared gate bias, links without cross capacitors, tap resistors and
bypasses, the test switch, standby and off) was read by one more reader who had no part in it, who worked
cases with short decks on the schematics (V1 to V4). The leaner readout and the test enable were read by
one more reader who had no part in them, at the commit before the ports' power-up change, with short decks and
the block benches on the schematics (N1 to N4). The small lead on the links that evens the end steps was read
by one more reader who had no part in it, with short runs of the benches on the schematics (L1 to L3). A review
of the array with resistive links at commit 785dea8, with six short runs of the `steer` deck at other common
tunes, found B1 and K1. The plan's section on the coupling function and the band centre was then read by one
more reader who had no part in it, with single-element runs and a solve of the four-element chain (Q1 to Q4),
and one element run for 16 us showed G1. The change that answered K1 and G1 (the gate bias from a
divider, the fixed tank MIM at 10 um and the longer `steer` stair, commits 74c49dd and 056a88d) was read by one
more reader who had no part in it, with short decks and bench runs on the schematics (R16-1 to R16-7). Lagging cross capacitors on the links, tried to even the steps at 40 degrees, were read by
one more reader who had no part in them, with bench runs and short decks on the schematics (R25-1 to R25-3);
the design did not take them up. A run with the supply and ibias ramped up from zero showed R26-1. The table keeps each fault with the test or run that covers
it. "Open" in the last column means the covering run exists but does not yet pass, or has
not been run at the corner that matters; the pending list carries those items.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - At the fast corner a detune varactor a third of the main one reaches about 2% free-running, less
       than the 2.96% locking range, so the lock boundary is never reached and `lockrange` would print
       the varactor's reach.
     - breaks steering and locking range
     - Detune varactor sized for at least 3.5% reach at every corner, main varactor resized, the detune
       centre tracks the C-V midpoint (vdd - 0.76 V). `lockrange` must see an unlocked state.
     - `vco_tune` block bench (reach each way); `lockrange` and `steer` at every corner.
   * - R2
     - The coupling resistor has a positive temperature coefficient, so the lowest locking range is at
       high resistance and hot, which is not a CI corner.
     - margin of locking range
     - 2.6% aimed at tt; res-high-hot crossing run once outside CI.
     - `lockrange` at the res-high-hot crossing (not run yet, listed).
   * - R3
     - DC-coupled limiters sit off their trip point by -0.06 V (slow) and +0.19 V (fast), so duty cycles of
       0.43 and 0.64 read 20, 30 and 40 degrees as 11.6, 20.4 and 32.0 at slow.
     - breaks production test
     - AC-coupled limiter input, first inverter self-biased at its own trip point.
     - `pd_duty` block bench (duty per port); `prodtest` at every corner.
   * - R4
     - A mixer switch with its gate at vdd passes a full-swing high only as a follower, so the level
       droops with the filter load and 20 degrees reads as 27.
     - breaks production test
     - The B port drives the mixer's signal side through a divider to 0 to 0.35 V, switches in triode,
       Rf at least 20 Ron.
     - `pd_law` block bench at 0, 20, 30, 40 degrees.
   * - R5
     - The triangle law has its corner at zero phase, where V0 is taken; finite edges round it and give
       -4.7 and -8.6 degrees at 20 degrees with 26 and 45 ps ramps.
     - breaks production test at slow
     - Quadrature between the mixer's inputs puts zero phase mid-slope; one fixed linear formula of V/V0.
     - `pd_law` block bench; `prodtest`.
   * - R6
     - The tester pin charges through the detector's filter resistor, so each read needs 19 to 109 ns, not
       4 ns; a 30 to 40 ns dwell leaves 17 to 33% of the step.
     - breaks production test or the CPU budget
     - Rf about 1 kohm, Cf about 2 pF (tau about 11 ns), dwell of four clocks (80 ns), first channel held
       through the lock wait.
     - `mux_settle` block bench (time to 0.22%); `system` checks every read against its detector within 1%.
   * - R7
     - At 30 degrees the spread of three steps meets 8 to 11 degrees against 6: link loading of the inner
       elements, amplitude-to-frequency conversion and a budget that counted one step.
     - breaks uniform progression
     - Split detune on every element, inner elements graded by one share k, tail mirror matched to 0.25%,
       df/f per dI/I at most 0.005.
     - `uniform` with per-element amplitudes at 16 samples; `vco_tune` prints df/f per dI/I.
   * - R8
     - Tune lines, bias rail and supply add frequency noise common to all four elements (about -109 to
       -112 dBc/Hz) that 1/N does not reduce; the planned model would print -126 and pass.
     - breaks noise (a pass on a wrong estimate)
     - The model carries tank, tune-line, bias and supply terms apart; 100 ohm tune sources; filtered rail.
     - `model` (not built yet, listed).
   * - R9
     - About 49 runs and 48 to 69 us of array transient at some 5 CPU-minutes a microsecond exceed the CI
       time, and prodtest alone exceeds its share.
     - breaks CI time
     - 100 ohm tune sources, prodtest split by target, York-seeded searches of two or three trials, CPU per
       run measured.
     - CPU per run from the sign-off report, in the README run table.
   * - R10
     - XSPICE bridge defaults (1.0 and 2.0 V in, 1.0 V out) leave the sequencer seeing X and the mux gates
       mid-rail, yet a lock count still prints 4.
     - breaks the function rows (a pass with a dead sequencer)
     - Bridges set per corner (0.3 and 0.7 vdd in, vdd out, 100 ps), outputs through kit standard-cell
       buffers, reset from t = 0, the lock count taken only when the sequence completed and every read
       settled to its detector with the select lines at the rails.
     - `system`; a patched copy with default bridges must print 0 (planted fault, not built yet).
   * - R11
     - Slow corner, en rises: switching the tail gates onto the rail drops a rail of ten times their load
       by 1/11 (73 mV), halving a tail with 0.25 V of overdrive; the amplitude then recovers with the
       rail filter (over 160 ns), and a bench that ends at 250 ns takes the sagged level as final.
     - breaks start-up, and hides it
     - Tail gates stay on the rail (see R14).
     - `startup` prints the rail step and its settling, and gives no t90 unless the rail settled.
   * - R12
     - An RC-CR split in the A port alone: one branch sits 45 degrees from the B port, and a bridge of both
       gives 2 atan(wRC), 82.6 degrees at the fast resistance, so 40 reads as 43.6.
     - breaks production test
     - RC low-pass in every A port and the matching CR high-pass in every B port, 90 degrees apart at any
       R and C.
     - `pd_duty` prints the quadrature at every corner; `prodtest`.
   * - R13
     - The sequencer's protocol with the tester was open: one start for all states reads the steered points
       at zero detune, and a sample that spans the dwell lets a tester read the previous channel; a bench
       that shares the RTL's reading passes.
     - breaks production test in use
     - One start per detune state applied by the tester: 10-clock lock wait, PD12, PD23, PD34 of four
       clocks each, sample in each read's last clock, then done.
     - `seq` bench checks each read against the table, not the RTL; `system` and `prodtest` use three
       starts.
   * - R14
     - A series switch under each tail empties the tail's channel while disabled; rebuilding it draws about
       0.3 pC a tail from the rail, and the tails lose 14 to 16%, t90 54 to 74 ns at slow.
     - breaks start-up
     - The tails conduct at all times; a PMOS from each tail node to vdd carries the current while
       disabled, so only Cgd reaches the rail (step at most 0.35%).
     - `startup` at slow.
   * - R15
     - The settled-rail test itself: a 0.5% step recovering with 160 ns is still 0.1% away at 250 ns, and
       against bench ground the rail never returns because the package lifts vss.
     - start-up reads unmet on a working circuit
     - Run at least 400 ns after en, rail measured against on-chip vss.
     - `startup`.
   * - R16
     - The divider's source resistance into the switches delays only the signal path by about 20 ps
       (18 degrees), so 40 degrees reads 49.8 or 33.4.
     - breaks production test
     - Gates driven at full swing through a matched delay, signal through a compensated divider; skew at
       most 1.7 ps.
     - `pd_duty` prints the gate-to-signal skew.
   * - R17
     - The filters give j w R C only with a stiff drive and a quiet return; with small coupling and bypass
       capacitors the inputs are 83.7 degrees apart at fast and 86.4 at slow.
     - breaks production test
     - Coupling and bypass at least 30 C, shunt returned to a trip-point replica.
     - `pd_duty` quadrature at slow and fast.
   * - R18
     - A start pulse shorter than a clock is missed half the time while done still shows the last state.
     - loses production points
     - start is a handshake: synchronized, taken on its rising edge, done falls when it is taken.
     - `seq` bench: a start while busy (ignored) and a start held two clocks (taken).
   * - S1
     - An element that starts near 180 degrees from its neighbour leaves that unstable mode slowly.
     - breaks the lock time
     - The lock time is the worse of independent seeds and one element seeded in inverted polarity.
     - `startup` runs both cases.
   * - C1
     - At tt the steps at 0.07 V are 28.6, 32.2 and 28.2 degrees, a spread of 4 degrees with no mismatch. The
       production test wants every pair within 2 degrees of its target, and the uniform budget adds 3 degrees of
       mismatch to this, 7 against 6. York's chain says the middle step wants ksplit near -0.22 at 30 degrees.
     - breaks production-test target and uniform margin
     - ksplit = -0.05 centres the middle step; the end steps' difference, of opposite sign at tt and slow, is
       split between the corners by a 20 fF lead MIM across each coupling half: at 30 degrees with no mismatch
       the steps agree within 1.21, 1.26 and 0.41 degrees at tt, slow and fast (2.21 at slow without it).
     - Row even_steps (`uniform` with no mismatch at every corner, at most 2 degrees; design runs, schematic,
       60a38ab), `uniform` (16 samples), `prodtest` at 20, 30, 40; the model case at 30 degrees (not built).
       Still open for the production test: in the CI run at 97b6b72 the production-test steps missed their target by 1.80 to 7.62 degrees;
       at slow the middle step ran about 7 degrees above the outer two (20 degrees: -22.0, -27.5, -20.8).
   * - C2
     - The cross capacitors cancel a lead that rides on the resistive link, but res and cap move together at the
       corners, so C_x R_c moves +27% at slow and -24% at fast. The residual coupling phase gives an end step
       difference of about 1.9 degrees at 30 degrees and 3.8 at 40 degrees at slow.
     - uniform and production-test target at slow and fast
     - The cross capacitors are gone (they also caused Z1); the lead they cancelled is back and sets the
       steering reach and the locking range (see C5), open. The lead MIMs now across the coupling halves have a phase
       of w Rc C, which moves with R C as this row says, and the even_steps row judges the result at every
       corner.
     - `steer` at slow and fast (run before this review), the model's coupling phase per corner (not built).
   * - C3
     - "Every element sees the same load" holds only for the MIMs: link wiring loads the inner tanks alone, and
       each fF of difference costs 0.65 degrees of spread at 30 degrees and 0.28 degrees of zero-detune step,
       which V0 then carries into the production-test read. The MIMs' plate order also puts a bottom-plate
       gradient along the array.
     - uniform and production test, in layout
     - Floorplan wire loads in the top level: 15 fF a side for every link run and half runs on the free side of
       each end element; the cross capacitors, and so their plate gradient, are gone.
     - Array benches with floorplan wire loads, printing the zero-detune steps (not built).
   * - C4
     - One lumped 20 pF bypass per line at the top level: a shared line run of 100 to 300 um adds 3 to 12 ohm at
       twice the carrier, back to the 5 pF case that failed, so the early unlock would return in silicon.
     - steering, uniform, locking range in layout
     - 5.4 pF at every varactor tap, each tap reached through its own res_high_po, and 0.9 nH, 7 ohm line
       segments per 300 um between the cores' taps.
     - `steer` with 0.3 nH line segments and one bypass against a distributed bypass (not built).
   * - C5
     - Cancelling the quadrature part leaves the in-phase coupling at dw_L cos(Phi): 1.84% at tt and 1.59% at the
       res-high-hot crossing on the plan's 2.6%, or 2.08% on the tt balance that was measured.
     - locking range
     - Coupling halves shortened to the generator's 0.5 um (200 ohm at tt): 2.369% at fast and 2.097% at the
       res-high-hot crossing, but 1.996% at tt, and the array loses lock near 33 degrees of steering at tt;
       open, the coupling phase itself has to be mended.
     - `lockrange` at every corner and at the res-high-hot crossing (crossing not run yet).
   * - D1
     - With en low the tails park 8 mA through their PMOS to vdd, the followers' sinks keep 12 mA and the
       detector ports' self-biased limiters about 12.7 mA: 32.9 mA at tt, 24.3 mA at slow and 43.1 mA at fast,
       more than the running array at tt and fast. With ibias removed the ports still draw 11 mA.
     - standby saves nothing; mission power carries 20 mW of test circuitry
     - Three modes: in standby (en low) only the tails' parked current and the bias flow, the followers'
       sinks and every detector port are off; the ports, mixers and mux draw only in test; with ibias removed
       everything is off.
     - `standby` at every corner: margin 0.840, 0.847 and 0.834 mA and 0.047, 0.037 and 0.596 uA off at tt,
       slow and fast (schematic, commits 0b006ee and e9fd05f); `startup` at slow from en (4e0be63).
   * - D2
     - The varactors' gates sit on the tank (centre tap at vdd) with their channels on vtune or a detune line,
       so with a line at 0 V the oxide sees 2.2 V at tt and 2.38 to 2.5 V at fast every cycle.
     - oxide wear and varactor drift, at the tune end that row 3 needs
     - Varactors coupled to the tank through MIM capacitors, gates biased near vdd - 0.5 V, tune and detune
       ranges re-centred; no thin-oxide device above 1.98 V.
     - `stress` at every corner with the tune and detune lines at 0 V and at vdd, in test mode: the core's
       largest is 1.979 V at fast; open for the A detector port's first limiter device at 2.050 V at tt and
       2.039 V at fast, which the readout's redesign takes (pending row ratings).
   * - D3
     - Each follower drives two detector ports of about 425 ohm, so its 1.5 mA sink clips the output near
       0.235 V a side and slews on the falling edge, which makes the even harmonic and the amplitude-dependent
       port delay of the production-test error.
     - production test; half the output level stated to users
     - Not yet: a port filter of about three times the impedance, or the ports' own small followers (the
       readout's redesign).
     - Open: follower amplitude and slew at every corner, `pd_law_array`, `prodtest` (readout redesign).
   * - D4
     - The coupling resistors are res_high_po 3 um wide, which the kit's generator cannot draw; at 2.85 um the
       same length is 5% more resistance and the fast corner's 2.05% locking range becomes about 1.95%. The
       bias filter resistor and the mixer's dividers are 1 um wide.
     - row 1 with the extracted core, and the locking range
     - Every res_high_po at a drawable width (0.35, 0.69, 1.41, 2.85 or 5.73 um), its length re-solved.
     - `lockrange` at every corner (the coupling halves are 2.85 um wide and now 0.5 um long, 1.996% at tt,
       open); LVS of the drawn core (not drawn yet).
   * - Z1
     - At zero outer detune the array does not settle in phase: `tune` at tt prints steps of -15.3, -23.7 and
       -18.8 degrees with vtune at 1.8 V, at slow -9.6, -13.0 and -8.6 with vtune at 0 V, and the mirror
       image with the start-up kick mirrored. The in-phase state has lost its stability and start-up noise
       picks one of two steered states.
     - the beam points 15 to 24 degrees a step off broadside with no command; rows 2 and 5 read from a wrong
       zero
     - The lagging cross capacitors were the cause: a lagging link turns a phase difference into an amplitude
       difference, and at high tune the varactors turn amplitude into frequency (df/f per dA/A of -0.042 at
       vtune 1.8 V against -0.0007 at 0.9 V). With them taken off (two 98 fF MIMs across each tank keep the
       band) the in-phase state is the only one seen; a resistor at every varactor tap removes a 5 degree bow
       that the line floorplan added.
     - `tune` prints the zero-detune steps at vtune 0, 0.9 and 1.8 V from the bench's kick and from the kick
       mirrored (row zero_detune, at most 1 degree): 0.010, 0.007 and 0.011 degrees at tt, slow and fast
       (schematic, 7fe0676).
   * - M1
     - With the ports at 10 uA outside test, each A port's coupling node (98 kohm onto 7.25 pF) collapses;
       when test turns on the limiter input is still 0.56 to 0.64 V off its trip point at the end of the
       200 ns lock wait.
     - production test and the function rows, once test is switched
     - Not yet: about 5.5 kohm (45 ns), or bias networks kept alive outside test within the 10 uA (the
       readout's redesign).
     - Open: `system` reads with test turned on at the start of each sequence (readout redesign).
   * - M2
     - With the varactor gates at mid-supply the detune varactor's C-V midpoint falls near 0.2 V of line at
       slow, so re-centred lines can swing only +-0.2 V: 2.38% of reach against 2.63% of locking range.
     - steering and the locking range at slow
     - Gates at about vdd - 0.5 V, vdetc near vdd - 1.18 V with about 0.45 V of span each way.
     - `vco_tune` reach each way at every corner (4.2 to 5.1% at vdetc -+ 0.45 V with the gates at about
       vdd - 0.6 V); `lockrange` sees an unlocked state at tt, fast and the crossing.
   * - M3
     - `system` and `prodtest` run in test mode, so holding the ports still elsewhere saves little: at 8 to
       12 CPU-minutes an array microsecond those two alone cost over 220 CPU-minutes.
     - CI time
     - The budget falls in steps (200, then 150 with a readout of fewer devices and edges); the maximum
       step as large as the step check allows; the production-test search runs with the ports still.
     - CPU per bench in the README. With the leaner readout and the sequencer replayed from Icarus the
       `.ci/run` of c867ccd took 141.4 CPU-minutes and 1178 s on 8 cores; the 150 of the readout issue is not
       met yet.
   * - M4
     - Bias resistors of 5 to 50 kohm on the varactor gates put their noise across the varactors and add
       -118 to -122 dBc/Hz to the array at 1 MHz, the whole noise budget.
     - noise margin; the stretch row
     - At least 0.5 Mohm per gate node, carried as its own term in the model; every poly resistor's noise
       checked in `.noise`.
     - `model` noise terms (model not built yet).
   * - V1
     - ibias returned after off with en high and vtune at 0 V: with no bias current vg and every varactor gate
       node sit at vdd; when ibias returns vg falls at once but the gate nodes follow only through 0.54 Mohm onto
       about 11.8 pF (a mode of about 17 us for the eight nodes on vg). The main varactor's peak \|Vgs\| at fast
       is 2.31 V 2 us after the return and above 1.98 V for about 14 us; the carrier sits 5 to 8 MHz off for
       about 60 us. No bench returns ibias with en high.
     - ratings, in a transient at tt and fast; an unstated settling time after off
     - Not yet: keep the tails parked until the gate nodes have settled (a settle switch across each gate
       resistor for about 1 us after the clamp releases, or a bias-good delay on the internal enable), and
       state the settling time in the datasheet.
     - Open: `standby` or `stress` with ibias returned while en is high, printing the largest varactor \|Vgs\|
       over 20 us and the frequency 1, 10 and 100 us after it (not built).
   * - V2
     - vg is shared by all eight gate nodes, so its noise is common to the four elements and 1/N does not
       reduce it. `.noise` of the bias cell with its gate loads gives 98 nV/rtHz on vg at 1 MHz at tt, mostly
       the flicker and channel noise of the 0.5/1.3 um device that sets it, and 2.4 nV/rtHz on each gate node
       after the gate filter. vg sits under the main varactor too, so its gain is 0.5 to 0.8 GHz/V rather than
       the 110 ppm/mV of the detune share: -121 to -117 dBc/Hz from this term alone.
     - noise (row 6 margin, the stretch row)
     - vg from a res_high_po divider (about 15 and 29 kohm, 10 kohm behind vg) switched by a 20/0.5 um nfet
       on the tail rail, with 20 pF from vg to vdd. A mirror device's gm times its load resistor stays about
       ten at any size, so enlarging it would not have taken out the tail rail's noise.
     - `gate_noise` (block bench, schematic, design runs of the divider before commit): the shared term is
       -128.7, -127.6 and -131.2 dBc/Hz and the whole gate-bias term in the array -125.1, -125.0 and
       -126.4 dBc/Hz at tt, slow and fast, with Kv at the gates -679, -773 and -502 MHz/V. The model's term
       is still open (model not built).
   * - V3
     - Each 1.41 x 1.41 um tap resistor is 603 ohm in the kit's model, 3.16 nV/rtHz, unfiltered at 1 MHz
       (the 5.4 pF bypass puts the pole at 49 MHz). With K_tune 530 and K_det 273 MHz/V at vtune 0.5 V it gives
       -118 dBc/Hz per element and -124 for the array; the plan carries no such term.
     - noise margin
     - Not yet: 5.73 x 1.41 um tap resistors (about 153 ohm, 6 dB less noise, still 25:1 against the bypass
       at twice the carrier), with the zero-detune steps at vtune 0 V checked again.
     - Open: the model's tap-resistor term (model not built); `tune` at vtune 0 V after the change.
   * - V4
     - test_en raised together with start at slow: the ports' trip replica charges about 22 pF through the
       5.4 kohm returns, and the A port's limiter input is still 69 mV below its trip point 200 ns after test
       turns on (44 mV at tt) against 18 mV for a 2% duty; the first read is taken about 300 ns after start.
       Every bench raises test_en at 1 ns, so none sees it.
     - production test at slow, for a tester that raises test_en with start
     - Not yet: a stiffer trip replica in test, or a precharge of the trip node; otherwise a stated test_en lead
       of at least 1 us (the readout's redesign).
     - Open: a port pair with test_en rising at t0, offset and duty at t0 + 300 ns at slow and tt; `system`
       with test_en raised at the first start (not built).
   * - N1
     - At slow the two-inverter limiter does not limit at the array's follower level (0.23 V a side): the A
       port's first stage swings 0.06 to 0.68 V about a 0.81 V trip, its output peaks at 0.83 V on a 1.60 V
       supply, and the duties at vport/2 are 13% (A) and 21% (B). `pd_law_array` at slow reads 46.7 degrees
       worst and `pd_law` 13.7. The replica (1/0.15 and 2/0.35, one finger each) trips 19, 28 and 8 mV above
       the limiter's own inverter at tt, slow and fast; a full-size replica alone raised the slow duties only
       to 27 and 31%.
     - breaks row 5 at slow
     - Not yet: gain at slow ahead of the mixer gates (a third inverter, or a weak cross-coupled pair on the
       second stage) and a replica of the inverter's own finger geometry.
     - Open: `prodtest` at slow reads 21.3, 34.5 and 41.8 degrees for 20, 30 and 40 (schematic, commit
       6bcd712); `pd_duty` at the array's amplitude is not built.
   * - N2
     - With test off the ports' nodes had no DC path, so the followers' step at en (1.70 V to about 1.0 V)
       left trip at -0.40 V and the limiter inputs near -0.70 V at fast. test_en raised 58 ns after en then put
       2.60 V on the A port's first pfet at fast (2.43 V at tt), and en raised with test_en high 2.42 V.
       `stress` judged only settled windows.
     - ratings, on every test entry
     - 1.3 pF coupling capacitors, the replica's bypass split between the port supply and ground, trip and
       vport held at vss outside test, and the header's gate falling over about 50 ns (Changes to the plan,
       "Ports that power up within the ratings").
     - `stress` runs en up with test off, test_en up 58 ns later, en down and up again with test_en high, then
       the line cases, and judges the whole run: 1.828 V at tt, 1.939 at slow, 2.017 at fast (schematic). Open
       at fast, where the local supply itself rings to 2.00 V after each en edge (pending row ratings).
   * - N3
     - Each port's lag falls by 4 to 7 ps from 0.7 to 1.3 of the nominal input, so an A port at 0.7 against a B
       port at 1.3 is skewed by +6.2, +5.5 and +5.3 ps at tt, slow and fast (-6.0, -5.8, -5.5 the other way),
       against 1.7 ps. The quadrature at the nominal level is 88.9, 90.8 and 87.1 degrees; a 0.04 V common-mode
       second harmonic moves it by up to 1.5 degrees at fast.
     - row 5 budget lines for quadrature and skew
     - Not yet: a first stage that saturates at 0.7 of nominal (with N1), or A and B drives matched through
       wRC at the corner's R and C.
     - Open: `pd_duty` at 0.7 and 1.3 of nominal in both orders, with and without the second harmonic (not
       built); pending rows pd_duty.quad_deg and pd_duty.skew_ps.
   * - N4
     - ent is en buffered in the bias cell and does not depend on ibias, so with ibias removed and en and
       test_en high the test switch keeps the ports powered: 2.13 mA an element at fast, about 8.5 mA for
       four, against 10 uA off.
     - the off row, for a tester that leaves en and test_en high
     - The bias cell's enb, which the cores and test switches take as en, is now a NOR of en's inverse and
       boff, so removing ibias turns everything off as en low does.
     - `standby` raises en halfway through the ibias-removed phase with test_en high and reads the off
       current before and after: 0.045 and 0.015 uA at tt, 0.037 and 0.014 at slow, 0.054 and 0.355 at fast
       (schematic). The bias cell of the review's commit reads 15.0 mA there at fast.
   * - L1
     - The first lead MIMs joined two tanks 300 um apart (t1p to t2p) with no wire load for that run. With the
       netlist's own 15 fF per 300 um placed at mid-run (7.5 fF a side on the end tanks, 15 fF on the inner
       ones), `tune` at tt bowed to -1.447, 0.001 and +1.448 degrees at vtune 1.8 V, and the steps at 30
       degrees spread 2.45, 5.13 and 2.97 degrees at tt, slow and fast.
     - zero_detune and even_steps rows, once the wiring is real
     - The lead moved into the core: a 3 x 3 um MIM (20 fF) across each coupling half, so it needs no run of
       its own and the end elements' free halves carry theirs too, and every tank sees the same load.
     - `tune` at tt: 0.006 degrees; even_steps (`uniform` with no mismatch): 1.213, 1.258 and 0.406 degrees at
       tt, slow and fast (schematic, design runs of commit 2067966).
   * - L2
     - The lead costs steering reach at tt: the step per volt of outer detune falls about 5%, and `steer` reads
       31.04 degrees against 32.82 before (slow 27.92 against 27.84).
     - row 1, already unmet, 1.8 degrees further from 40 at tt
     - None inside this change; the figure stands in the pending row steering and the design failures.
     - `steer` at every corner.
   * - L3
     - At the commit reviewed the pending list still held even_steps at 2.10 degrees and steering at 32.82,
       and the README gave the old steps.
     - project records
     - Pending rows updated from runs of the changed design; the README takes its figures from the CI run.
     - `signoff run` on a clean clone.
   * - B1
     - Every array bench held vtune at 0.9 V, where the array runs at 2.612 GHz at tt (`system` printed
       2.6118), outside the 2.40 to 2.48 GHz band, so steering, uniformity, the production test and power
       were all judged off band.
     - rows 1, 2, 5 and 7 judged at the wrong frequency
     - Every array bench finds its own common tune for 2.44 GHz on one element that carries the array's
       loads, starts the array from DC there, prints the frequency it ran at and fails outside 0.3%.
       `tune` alone still sweeps 0 to 1.8 V.
     - Every array bench prints the tune it found and the frequency it ran at. In the `signoff run` of commit
       f302636 (schematic) the tunes were 0.522, 0.488 and 0.592 V at tt, slow and fast, and every
       array bench ran within 0.08% of 2.44 GHz at zero detune (`stress`, one element at its 8 ps step,
       within 0.18%), and `uniform` in its state steered to 30 degrees within 0.2% (CI run of e67b0a0). The element alone first ran
       0.43% above the array at one tune; it now carries its 7.5 fF share of each link run. `standby` keeps
       the array disabled through its windows, so it prints its tune alone.
   * - K1
     - The links' in-phase current lowers each element's amplitude by about (1 - cos x) Rp/Rc, and the core
       turns that into frequency, a term kappa (cos x - 1) beside York's lambda sin x. At tt and 0.9 V the
       common frequency rose 0.53% from zero to 33.7 degrees and the array unlocked just past it with even
       steps. With only the tune moved the reach was 37.3, 42.6, 45.1, 37.1, 32.8 and 31.9 degrees at 0,
       0.3, 0.6, 0.75, 0.9 and 1.2 V, and the three recorded attempts had changed the coupling resistors,
       which scale lambda and kappa alike.
     - row 1 and the locking range at every corner
     - Closed for the rows it broke, not for K itself. Most of K within the first microsecond is the varactor
       gates' rectified offset behind their 0.54 Mohm (5 kohm gates read K -0.0024 at tt), and gates that
       fast would put the gate-bias noise term near -115 dBc/Hz against -124. A gate bias that tracks the threshold moves only the
       tune. So the fixed tank MIM (now 10 um) was sized on the steering reach itself, and the steer stair
       runs to 0.40 V so that it brackets the unlock. The amplitudes at the level nearest 40 degrees are
       within 6 to 10% of each other.
     - `steer` reached 43.28, 45.75 and 42.40 degrees and `lockrange` held 3.178, 2.692 and 2.942% at tt, slow
       and fast (schematic, CI run of commit 9eafb59). K stays out of +-0.007 (-0.0177, -0.0133 and -0.0270,
       `coupling`), in the pending row coupling_k with three recorded attempts, and the steps at 30 degrees
       still spread 3.3 and 3.5 degrees at tt and slow (pending row even_steps).
   * - Q1
     - K (df/f per dA/A, a 12 kohm load stepped across the tank, the tail held) does not vanish at the
       varactor's C-V inflection. With an ideal threshold-replica gate bias K crossed zero at 0.66, 0.54 and
       0.42 V at slow, tt and fast, at nearly one frequency (2.368 to 2.392 GHz), and at 2.44 GHz at tt it
       was -0.019 to -0.033 (Phi 21 to 33 degrees).
     - row 1 at slow, row 2's margin
     - Not yet: aim at K = 0 itself, its zero moved to 2.44 GHz by the fixed tank capacitance or the gate
       bias's offset, and checked at every corner.
     - Open: the row coupling_k (K within +-0.007 at every corner) from `coupling`; pending until the next
       design change meets it.
   * - Q2
     - "Reach = 90 - Phi" and "locking range = lambda cos Phi" do not hold for this chain: the inner elements
       collect the even term from two links and the ends from one, so with only the ends detuned the steps
       grade, and ksplit, odd in the detune, cannot cancel it. At Phi = 15 degrees the smallest step at the
       last stable level is 52.8 degrees, the steps at 30 degrees are 31.7, 28.8 and 29.5, and the reach
       falls to 40 degrees at Phi = 24.
     - row 1's margin and row 2's budget rest on a wrong formula
     - Phi at most 8 degrees (K within +-0.007), which leaves about 66 degrees of York reach and 1.2 degrees
       of spread at 30 degrees; a kappa line in row 2's budget.
     - The York solve's known cases in the unit tests. The steps at 30 degrees at Phi = 15 pass (31.7, 28.8,
       29.5). Three cases are listed misses: the reach at the fold is 51.6 and 38.8 degrees at Phi = 15 and 24
       (the review read the last level of a stair in 0.001 lambda steps, which a passing test reproduces as
       52.8), and the figures at Phi = 8 belong to ksplit 0 (65.6 and 1.24; 61.0 and 2.31 at ksplit -0.05).
   * - Q3
     - A pair of elements cannot show kappa in its step (dx/dt = dw - 2 lambda sin x), and the common shift
       kappa (cos x - 1) is about 0.09% at Phi = 15 and x = 30 degrees, under the lock tolerance and half of
       what halving the time step moved the frequency.
     - Phi would rest on a figure the bench cannot resolve
     - lambda from the pair's step, K from one element's load step and kappa from it with the loaded Q; the
       York chain checked once against a `steer` stair.
     - `coupling` at every corner in CI: lambda 3.23, 2.76 and 3.86% and K -0.0177, -0.0318 and -0.0179 at
       tt, slow and fast (commit ed6c63e). Against the `steer` stair at tt the York chain's mean step agrees
       within about 2 degrees up to 0.13 V of outer detune, but with kappa = 2 Q K lambda it grades the steps
       the wrong way along the chain, while a pair stepped to about 60 degrees reads an even term of +1.04%
       of the carrier against -0.92% from 2 Q K. Open: the pending row coupling_k carries it.
   * - Q4
     - Finding the tune with array trials in every array run would add about 36 CPU-minutes to CI, and
       moving vtune inside a run drags the varactor gates: 7 to 10% of the move lands on them behind
       0.54 Mohm and 11.5 pF (6 us), and after a 0.3 V climb one element read 2.396 GHz against 2.413 GHz
       started at DC.
     - the CI budget, and every bench's frequency off by 0.7%
     - The tune is found on one element with the array's loads (two or three trials of 150 ns), and the
       array starts from DC at that tune.
     - The tune search takes one or two runs of one element for 120 ns. With mismatch one element's frequency
       sat up to 2% from the array's (`uniform` over 16 samples, commit f302636), so `uniform`'s detune
       trials also retune on the array's own frequency, each from DC. CPU per bench is in the README.
   * - G1
     - One element's frequency drifts for microseconds after start. Over 3 us at slow and vtune 0.6 V it
       fell 0.85% with the benches' trapezoidal 12 ps step and 2.0% at 4 ps, with the varactor gate node's
       mean 64 to 125 mV above its bias over 16 us. The node has no DC path but its 0.5 Mohm, so its mean
       must return to the bias: trapezoidal integration does not hold its charge. With gear and reltol 1e-4
       the drift was 0.34% at both steps, the circuit's own settling (the node displaced about 10 mV as the
       swing builds, returning over 6 us).
     - row 3 and every bench's frequency cannot be trusted to 1%
     - Partly. The shared vg now comes from a 10 kohm divider with 20 pF, because with 6 uA through 110 kohm
       vg itself crept 5 mV between 1 and 3 us. The gate resistors stay at 0.54 Mohm: they set the gate-bias
       noise term, -125.1 to -126.4 dBc/Hz in the array against -124 (`gate_noise`), and 5 or 50 kohm would
       put it near -115 dBc/Hz (by hand, with the same Kv). The benches stay trapezoidal at 12 ps, because the setting that converges costs more
       CPU than CI has.
     - `settle` (block bench) at tt, slow and fast (design runs of 056a88d, schematic): with trapezoidal at
       reltol 3e-5, the only setting that converged (0.033% on halving at tt), one element drifts -0.113%
       between 1 and 3 us at tt with the gate mean 7.9 and 3.9 mV below vg, against 0.05% and 5 mV. At slow
       and fast no setting converged within 0.1% (0.116 and 0.191% at reltol 3e-5). Open: pending rows
       settle and integration.
   * - R16-1
     - At the crossing of ss, 1.62 V and -40 C with res and cap low, the tune range no longer reaches
       2.40 GHz: 2.4018 GHz at vtune 0 V (`tune` at that crossing, review run and the rows run of
       043c90c). The smaller fixed MIM raised every tank, and at 1.62 V the divider puts vg at 1.05 V, so
       at ss and -40 C the main varactor is not far enough into inversion at vtune 0. At fast row 3 holds by
       14 MHz (2.3858 GHz).
     - row 3 at a crossing
     - Not yet: some fixed capacitance back (between 10 and 11.3 um), weighed against the reach, or a higher
       vg at low supply.
     - Open: `tune` at that crossing in `make crossings`; pending row crossings.
   * - R16-2
     - The plan's claim that a threshold-tracking gate bias moves only the tune does not hold: the detune
       varactors share the gate node and sit at vg - vdetc, so the divider (vg 1.284 V at fast against
       1.394 V) took K from -0.0193 to -0.0275 at fast (Phi about 22 degrees) and from -0.0186 to -0.0153 at
       slow, in the coupling bench's load step alone.
     - coupling_k, row 2's margin
     - The plan text is corrected. vg's reference stays the divider, because steering and locking range hold
       at every corner with it.
     - Open: `coupling` at every corner in CI; pending row coupling_k.
   * - R16-3
     - The minus half of the `steer` stair follows the plus half without a return to DC, and the gates keep
       part of the jump from +0.40 to -0.05 V: run alone from DC at tt, the minus stair mirrors the plus
       stair within 0.02 degrees, but inside the full stair its levels read 0.4 to 2.3 degrees lower
       (minus1 9.51, 8.31, 9.19 against 10.59, 10.24, 10.61) and it stays locked one level further.
     - row 1's figure on the minus side
     - `steer` runs each sign as a run of its own from DC (one deck with side = 1 or -1) and prints
       mirror1_deg, the largest difference between the first levels of the two signs.
     - `steer` at tt and slow (design runs before commit, schematic): mirror1_deg 0.017 and 0.230, reach
       43.288 and 43.280 degrees on the two signs at tt, 45.755 and 45.750 at slow; every corner in CI.
   * - R16-4
     - A steered level depends on the path: at tt the level of 0.30 V a sign reads -84.9, -50.4 and -43.3
       degrees inside the stair and -65 to -70.5, -39 and -43 degrees held from DC for 300 ns, where element 1
       has not settled. Gate memory (6 us) and the trapezoidal charge error are not separated.
     - row 1's figure
     - Not yet: the reach confirmed once with levels held for several gate time constants and converged
       integration.
     - Open: not run; pending rows settle and integration carry the gate node.
   * - R16-5
     - At ss, 1.98 V and -40 C with res and cap high the 0.40 V stair still ends locked on both signs (46.38
       and 46.45 degrees), so the reach printed there is the stair's.
     - a lower bound reported as the reach (the row passes)
     - `steer` prints plus_end_locked and minus_end_locked and says which side's reach is the stair's.
     - The flags in every `steer` run; no unit test yet.
   * - R16-6
     - The plan text carried the tunes, Kv and K claim of the version before the divider, said the tune range
       covers the band with margin at every corner, and still described vg as a 6 uA device.
     - documents
     - Corrected in the plan's changes from the review's figures.
     - None: the corrected text was not read again by a reviewer.
   * - R16-7
     - V1 is still open: with ibias removed vg and the gates sit at vdd (1.98 V at fast), each gate node
       returns through 0.49 Mohm onto about 10.6 pF (5.2 us), and with vtune at 0 V the main varactor's
       peak \|Vgs\| is about 2.37 V and stays above 1.98 V for about 4.3 us after ibias returns (by hand from
       the operating points).
     - ratings on every return of ibias with en high
     - Not yet: as in V1.
     - Open: pending row vg_settling.
   * - R25-1
     - With 98 fF cross capacitors on the links the locking range fell to 1.900% at slow and 1.810% at ss,
       1.62 V, 85 C with res and cap high (lockrange), against 2.692% without them: each link lags by about
       31 degrees.
     - locking range (binding)
     - Cross capacitors not taken up; the steps at 40 degrees stay unmet (design failures, "Steps unequal at
       40 degrees with the gates settled").
     - `lockrange` at slow in every CI run; pending row constant_progression.
   * - R25-2
     - The cross capacitors' 300 um tank-to-tank runs were left out; with 7.5 fF at each end an inner tank
       carries 15 fF and an end tank 7.5 fF, and the zero-detune steps bowed to -1.50, 0.00 and +1.49 degrees
       at tt.
     - zero-detune step (own row)
     - The tried design gave each end element a dummy half run; moot, as the capacitors were not taken up.
     - None in the product.
   * - R25-3
     - With the cross capacitors and ksplit = -0.05 the middle step at slow ran 1.14 times the end steps
       (about 4 degrees of spread at 30 degrees).
     - even steps (own row)
     - ksplit = -0.13 was tried with them; moot, as the capacitors were not taken up.
     - None in the product.
   * - R26-1
     - A 1 us ramp of vdd and ibias at slow leaves the varactor gates 0.35 V above vg. The carrier starts
       6.7% low, within 0.1% after 41 us.
     - power-up carrier
     - None, stated in the pin table's en row.
     - `make powerup`
