Design review
=============

The plan was reviewed before any design work by readers who had no part in it and had only the
specification and the plan. They worked concrete cases through it by hand (headroom, range, start-up
and stability at the worst corner, the logic's sequences, the CPU time of the longest run) and reported
only faults they could show. A second reading found R11 to R13, and the changed plan was read once more
by a reader who had not written the fixes (R14 to R18). The first cut on transistors changed the plan in four
places (bypassed tune and detune lines, lagging cross capacitors on the links, ksplit = -0.1, a two-half
resistive-divider mixer). One more reader who had no part in those changes worked cases through them by hand
(C1 to C5); those rows have no fix yet unless the row says so. The table keeps each fault with the test or run
that covers it. "Open" in the last column means the covering run exists but does not yet pass, or has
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
     - Not yet: ksplit to be set from the model at 30 degrees and checked at 20 and 40.
     - `uniform` (16 samples) and `prodtest` miss at 20, 30, 40; the model case at 30 degrees (not built).
       Open: in the CI run at 97b6b72 the production-test steps missed their target by 1.80 to 7.62 degrees;
       at slow the middle step ran about 7 degrees above the outer two (20 degrees: -22.0, -27.5, -20.8).
   * - C2
     - The cross capacitors cancel a lead that rides on the resistive link, but res and cap move together at the
       corners, so C_x R_c moves +27% at slow and -24% at fast. The residual coupling phase gives an end step
       difference of about 1.9 degrees at 30 degrees and 3.8 at 40 degrees at slow.
     - uniform and production-test target at slow and fast
     - Not yet: a lagging network that tracks R_c, or a measured coupling phase per corner.
     - `steer` at slow and fast (run before this review), the model's coupling phase per corner (not built).
   * - C3
     - "Every element sees the same load" holds only for the MIMs: link wiring loads the inner tanks alone, and
       each fF of difference costs 0.65 degrees of spread at 30 degrees and 0.28 degrees of zero-detune step,
       which V0 then carries into the production-test read. The MIMs' plate order also puts a bottom-plate
       gradient along the array.
     - uniform and production test, in layout
     - Not yet: dummy link runs on the end elements, split cross capacitors with swapped plates, and
       floorplan wire loads in the top level.
     - Array benches with floorplan wire loads, printing the zero-detune steps (not built).
   * - C4
     - One lumped 20 pF bypass per line at the top level: a shared line run of 100 to 300 um adds 3 to 12 ohm at
       twice the carrier, back to the 5 pF case that failed, so the early unlock would return in silicon.
     - steering, uniform, locking range in layout
     - Not yet: a bypass at the varactor tap of every core, and line-segment inductance in the top level.
     - `steer` with 0.3 nH line segments and one bypass against a distributed bypass (not built).
   * - C5
     - Cancelling the quadrature part leaves the in-phase coupling at dw_L cos(Phi): 1.84% at tt and 1.59% at the
       res-high-hot crossing on the plan's 2.6%, or 2.08% on the tt balance that was measured.
     - locking range
     - Not yet: Rc lowered by cos(Phi) with C_x scaled with it, if `lockrange` shows the shortfall.
     - `lockrange` at every corner and at the res-high-hot crossing (crossing not run yet).
