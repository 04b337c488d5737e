# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made.

## Time step stalls at enable
The element bench died with "timestep too small" at the enable edge. The seeded noise source steps on a
20 ps grid, and one step landed exactly on the 200 ps enable edge. The random source now starts 5 ps off the
ns grid and its steps are rounded by 1 kohm and 5 fF.

## Tank amplitude short of the budget
With 1.5 mA tails the differential amplitude was 0.67 V at tt and 0.58 V at slow (row: 0.6 V), because the
effective tank resistance is about 350 ohm rather than the 500 ohm that the plan assumed (varactor loss and the
follower gates). The bias master was narrowed from 5.33 to 4 um so the tails mirror 40 times (2 mA); the
amplitude at slow is then 0.78 V (vco_tune, schematic).

## Detune reach short at slow
The first detune varactor gave 3.44% of reach toward vdd at slow, because the C-V midpoint moves up there.
It was made 10% larger and the main varactor widened to keep 2.28 to 2.64 GHz at tt.

## Sink rail mirror starved
The PMOS that copies the master current to the sink rail was 4/1 um and needed 1.5 V of gate drive, leaving
0.23 V on the copy's drain. It is now 40/1 um.

## Ground package changes the amplitude
With a 1 nH, 0.2 ohm package on vss as well as vdd, one element alone read 0.86 V instead of 0.67 V, because
the on-chip ground bounces about 30 mV at the carrier. Every bench keeps the package on both rails, as the port
table gives, and measures rails against the on-chip vss.

## Detector operating point singular
The node between the B port's coupling capacitor and its filter capacitor had no DC path. A 100 kohm resistor
to the trip-point node was added there, in both ports, so the A and B filters stay equal.

## Limiter duty cycle 62 to 74%
A plain two-inverter chain is bandwidth-limited at 2.44 GHz, so the first inverter's output sits off the next
one's trip point. The second stage was AC-coupled and biased at the trip point too.

## Detector law stuck for 700 ns in its bench
Sources given a phase term start off their DC level, and the operating point charged the coupling capacitors to
an offset that decays over about 720 ns. The bench now sets the phase as a start delay.

## Array loses lock near 25 degrees
On the steer bench at tt the steps at 0.2 V of outer detune were 25.5, 18.0 and 16.4 degrees, and at 0.3 V the
array unlocked, where an ideal chain with this coupling would hold to about 90 degrees. The pair next to the
element whose detune line rises always carries the largest step. Jumping straight to 0.2 V in the system bench
split the array into two locked pairs (2.37 and 2.33 GHz) at the middle link. The cause is not found yet, so the
steering, uniform, locking-range and production-test rows stay open, and the system bench steers by 0.1 V
(about 9 degrees) until it is mended.

## Run time of the array
The first system run at tt did not finish in 30 minutes. Two things set the cost: the detector ports held 70% of
the devices, and the seeded random sources put a breakpoint every 20 ps through the whole run, which took a
third of the time steps. The noise now comes from PWL streams that stop after 40 ns (benches/kick.py), the
detector was made leaner, and the maximum step is 8 ps, at which the steps are no longer cut by the truncation
error. A 320 ns tune run went from 5.3 to 1.5 CPU-minutes.

## Read judged while the mux moved
The system bench first reported the select lines 0.8 V off their rails during the reads. The mux moves on the
clock edge that ends sample, and the check took the whole pulse. Each read is now judged on the middle 80% of
its sample pulse.

## Steering mended: package pumping and a leading coupling phase
The early unlock had two causes, found by short runs at tt. Replacing the detectors by linear loads changed
nothing, while an ideal supply and ground let the array steer to about 45 degrees: the tune and detune lines were
decoupled only to the board, so the package's ground bounce at twice the carrier pumped every varactor alike.
About 20 pF of on-chip MIM on each line fixed that (5 pF was not enough). A York fit to the steered runs then gave
a coupling phase of about +45 degrees, which made the step next to the rising detune line 15 degrees larger than
the one at the other end. Lagging 98 fF cross capacitors on the links cancel it, and ksplit went from 0.2 to
-0.1. At tt the steps became 28.6, 32.2 and 28.2 degrees at 0.07 V, and the array held 45 degrees at 0.16 V
(steering trials on the schematic).

## Detector law off by 13 to 46 degrees
The B port fed the mixer through a compensated divider of about 1.9 kohm, larger than the 1 kohm filter
resistor, and charge sharing with the switch nodes at every gate edge broke the averaging that the law relies on.
The mixer now takes full-swing waves from both ports, divides each with its own resistive divider (about
800 ohm, no capacitors), and is built as two halves with the ports' roles swapped, so the gate-to-signal skew of
the halves cancels. Dummy switches in antiphase remove the injected charge that had read V0 4.7% high. The law
then reads within 2.1, 2.3 and 2.7 degrees at tt, slow and fast (pd_law, schematic).

## Filters' poles apart by the limiter's input capacitance
The B filter ignored the limiter input capacitance across its R, which put the quadrature 1.5 degrees off at tt.
Both filters' capacitors are now reduced by that capacitance.

## Limiter at slow
Inverters biased at their own trip point at ss, -40 C and 1.62 V have about 0.1 V of overdrive and no gain at
2.44 GHz, so the first limiter never toggled at slow. The gain stages are low-Vt devices, the second stage is
biased from the trip replica rather than from its own output (self-bias made its duty follow the input
amplitude), and weak cross-coupled pairs hold the duty near 50%.

## Test mux switches
Standard-Vt transmission gates had 4.5 kohm at tt and 66 kohm at slow near 0.8 to 1.0 V, because neither
device conducts there at 1.62 V and -40 C. The channel switches are low-Vt (12/0.15 and 48/0.35), 629 ohm at worst.

## Sequencer clocked twice in co-simulation
An input between the bridge thresholds reaches the logic as X, and 0 to X then X to 1 are two rising edges to
the flip-flops. The co-simulation wrapper keeps each input's last known level.

## Production-test bench reads no supply
Every prodtest run ended with "the deck sets no numeric .param vdd": the read check took vdd from the deck's
own .param lines, and the search bench's decks include the corner header rather than hold it. The search
benches now pass the corner's supply (SIGNOFF_VDD) to the read check, which fails on a supply that is not a
positive number.

## Lock range read unlocked at its first stair level
The lock-range stair started at 120 ns with levels of 60 ns, so each level had 10 ns to settle before its 50 ns
lock window. At tt in CI the first level (0.6%) read unlocked although every level from 1.0 to 1.9% held: the
array had not finished locking from enable. The stair now starts at 200 ns with 90 ns levels (40 ns to settle);
the design runs then read 2.15, 2.63 and 2.05% at tt, slow and fast, each with an unlocked level within 5% above.

## Production-test reads 2 to 8 degrees low (open)
With the bench mended, the production test at tt for 30 degrees read the steps -28.7, -32.3 and -28.3 as 24.7,
28.9 and 26.0 degrees, and the mirror steps as 20.2, 25.2 and 22.5 (8.04 degrees worst against 5). V0 in the
array is 0.190 V, against 0.174 V for the same detector in its law bench with sine inputs of the array's
amplitude at 2.40 GHz. Steady array runs at 0 and +-0.07 V of outer detune (tt, schematic, diagnostic decks
outside the repository) showed what the law bench leaves out:
- every follower output carries a common-mode second harmonic of about 0.04 V peak on 0.22 V, from the tank's
  common mode (0.12 V at 2f on 0.41 V); each output then sits above its mean for 55% of the period, and the
  single-ended limiters pass that on, so sigp and sign are both high at once for part of each period. Added to
  the law bench as sources, it moved the error at 30 degrees from -1.6 to -2.5 degrees;
- the on-chip ground sits 6.3 mV above the tester's through the package, which is 3.3% of V0, about 1 degree at
  30 degrees; without the package the reads were still 2 to 5 degrees low;
- once steered, the elements' amplitudes spread from 0.21 to 0.25 V a side, and the ports' delays follow their
  input amplitude: with 0.16 and 0.22 V on the two ports (and the second harmonic) the law bench read zero
  phase as -6.3 degrees.
Tried once: a cross-coupled inverter pair on the limiters' first stage (1/2 um, diagnostic netlists from the
generator's size options). With equal amplitudes and the second harmonic the law bench error fell from 3.6 to
1.2 degrees, but in the steady array the worst read error only went from 7.0 to 6.5 degrees, and with unequal
amplitudes the law bench error grew from 5.8 to 7.4 degrees, so it was not taken. The bench pd_law_array now
holds the array's inputs (second harmonic, 10% amplitude step between the pair); at tt it reads zero phase as
-2.2 degrees and 30 degrees 4.5 degrees low one way and 0.0 the other, 5.5 degrees worst (pd_law_array at tt,
schematic, signoff sim), much as the array does. The next attempt has to make the port delay independent of
amplitude and reject the common mode ahead of the limiters. The
production-test rows stay in signoff/pending.

## Array steered itself at zero outer detune
At zero outer detune the tune bench at tt read steps of -15.3, -23.7 and -18.8 degrees at vtune 1.8 V, and a
start from the mirrored kick gave the mirror image, so the in-phase state had lost its stability. The lagging
cross capacitors caused it. A lagging link turns a phase difference between neighbours into an amplitude
difference (the element that lags gets the larger swing), and at high tune the varactors turn a larger swing
into a lower frequency, so the lagging element falls further behind. Once that loop outgrows the pull of the
resistive link, start-up noise picks one of two steered states. Short runs at tt with vtune held at 1.8 V from
enable, on the first core (schematic, diagnostic decks outside the repository), read at 200 ns:

| case | steps (deg) | tank amplitudes (V) |
|---|---|---|
| as built, 98 fF cross capacitors | -15.4, -23.8, -18.9 | 0.88, 0.91, 1.00, 1.10 |
| ideal supply and ground | -10.4, -16.4, -13.0 | 0.93 to 1.08 |
| cross capacitors out, their capacitance put across each tank | 0.00, 0.00, 0.00 | 0.99 each |
| cross capacitors halved (50 fF) | -1.1, -1.6, -1.1, still settling | 1.10 to 1.11 |

One element alone, with its tail current stepped by 10%, gave df/f per dA/A of -0.002 at vtune 0 V, -0.0007
at 0.9 V and -0.042 at 1.8 V, which is why the instability showed at the top of the tune range. The cross
capacitors are now out and every tank carries two 98 fF MIMs in their place. With resistive links the loop has
nothing to start from, so the in-phase state holds whatever the varactors do, and the tune bench then read
0.010, 0.007 and 0.011 degrees at worst at tt, slow and fast (vtune 0, 0.9 and 1.8 V, both kicks, signoff sim,
schematic, with the current core and the floorplan loads).

## Zero-detune bow from the line floorplan
With the tune and detune lines modelled as segments of 0.9 nH between the cores' taps, a bypass at every tap
and the lines fed at the middle of the row, the tune bench at tt read a mirror-symmetric bow of -4.94, 0 and
+4.94 degrees at vtune 0 V (0.11 at 0.9 V, 0.49 at 1.8 V), the same from both kicks. The varactors pump their
taps at twice the carrier, and the inner cores' taps saw the line's feed there while the end cores' did not,
so the inner and outer elements ran at slightly different frequencies. Each tap now reaches its line through
its own res_high_po (1.41 by 1.41 um), so every tap sees its own bypass alone at 2f; a short run at vtune 0 V
then read -0.01, 0.00 and 0.01 degrees at 200 ns (tt, schematic, diagnostic deck).

## End steps apart at 30 degrees
With purely resistive links and ksplit = -0.05, `uniform` with no mismatch read steps of -31.94, -30.82 and
-29.73 degrees at slow (2.21 of spread) and -30.50, -30.65 and -31.11 at tt (0.60), the middle step centred
but the end steps apart, with opposite sign at the two corners (schematic, signoff sim, commit 785dea8).
ksplit moves the middle step against the ends and cannot touch this. The cause is an even part of the
coupling function (the amplitude term and any phase on the link), which the inner elements collect from two
links and the ends from one; York's chain with an even term of 0.2 lambda gives the slow pattern. A lag on
the links (cross capacitors of 20 and 30 fF) left slow at 2.28 and 2.13. A lead (a MIM across each link side)
moved the end-step difference the same way at both corners: 0.25 at slow but 1.86 at tt with 20 fF, 0.72 and
1.56 with 13.5 fF. With 10 fF the spread is 1.21 at slow, 1.23 at tt and 0.41 at fast (row even_steps, at most
2), the zero-detune steps are unchanged, and the locking range is 1.996, 1.856 and 2.428% (2.369 at fast
before). The lead costs steering reach at tt: 31.04 degrees against 32.82 (schematic, signoff sim, diagnostic
copies of commit 785dea8, then commit 60a38ab). Placed from tank to tank, the MIMs would need a 300 um run
whose load bowed the zero-detune state by 1.4 degrees (review finding L1), so they now sit in the core, 20 fF
across each coupling half: 1.213, 1.258 and 0.406 degrees of spread at tt, slow and fast.

## Locking range below 2% at fast and at the crossing (open)
Quick stairs of the whole array (diagnostic decks around the lock-range bench's own functions, schematic, vtune
0.9 V, 90 ns levels from 200 ns) held all four locked at 1.27% of free-running detune and lost lock at 1.9% at
fast (the outer pairs at 2.640 and 2.620 GHz, the middle link broken) and at the crossing (ss, res and cap high,
1.62 V, 85 C). The steps at 1.27% were 29 to 31 degrees at fast and 43 to 48 at the crossing. These stairs step
from 1.27 to 1.9% at once, where the bench climbs in smaller steps, so the lock-range bench itself must confirm
the figure; it was not run on this netlist. The earlier lock-range figures (2.05% at fast) were taken with the
cross capacitors and the first core.

## Array leaves the in-phase state at the top of the tune range
With the varactors coupled to the tank through MIM, the tune bench reads the array unlocked at vtune 1.8 V at
tt and slow, while the frequency holds (2.635 GHz at tt). At tt the three steps grow from -0.2 degrees at
200 ns to -5.9, -8.9 and -6.7 degrees at 320 ns, all four outputs staying on one frequency. At vtune 0 V, and at
fast at both ends, the steps stay within 0.3 degrees. This is review finding Z1 with the new core: the in-phase
state is unstable at the top of the band, and the array now leaves it slowly enough that it is still moving when
the bench ends, where the first circuit had already settled into a steered state. The cause lies in the
coupling network's phase against frequency (tune at tt, slow and fast, schematic, signoff sim, commit befd691).
Taking the cross capacitors off the links mended it on this core (see "Array steered itself at zero outer
detune"): every zero-detune step then stayed within 0.011 degrees at tt, slow and fast.

## Tail rail held up long after ibias is removed
The first standby run left the tail rail at 0.197 V 5.6 us after ibias was removed (tt). The rail's 51 pF drains
only through the master diode, whose current falls as the rail does, so in subthreshold the rail decays with
the logarithm of time and the tails keep drawing for milliseconds. The tester source's 1 Mohm shunt to the
supply, left on the pin, would also feed the master about 1 uA, which the mirrors multiply by 160. A
bias-absent clamp was added to the bias cell: a mirror of the master pulls against a weak PMOS, and once the
master carries less than about four times that PMOS's current, a 0.42/4 um NMOS pulls the master node and,
through the filter, the rail to vss. The clamp sinks less than 50 uA, so ibias lifts the master again when it
returns. The standby bench opens the tester's channel with a relay once the source is off. The rail then falls
to 12 mV at tt and 23 mV at slow 11.6 us after removal and comes back to 0.95 V when ibias returns (standby,
schematic, signoff sim, commit 8717149).

## Standby and off currents held up by the detector ports (open)
With en low the followers' sinks are now off (nb2 at 28 mV) and the tails park 8.48 mA at tt, but the whole
array still draws 21.51 mA at tt and 13.52 mA at slow, and 9.92 mA at tt and 4.11 mA at slow with ibias removed
(standby, schematic, signoff sim, commit 8717149). The rest is the detector ports' self-biased limiters, which
stay on until their test-mode switch is added, so the standby and off rows stay in signoff/pending until then.
With the ports and mixers taken out of a copy of the netlists (a diagnostic run outside the repository, tt),
the same bench gives 8.647 mA in standby against 8.487 mA of parked tails, a margin of 0.84 mA, and 0.047 uA
with ibias removed; 0.847 mA and 0.037 uA at slow, 0.834 mA and 0.59 uA at fast. With the ports in, the bench at
fast did not finish in 8 minutes and was stopped, while the copy without them takes under a minute there.

## Detector port limiter above the rating at fast
The stress bench reads 2.034 V of |Vgd| at fast in the B port's limiter latch (xportb.xmnx3p), whose nodes
overshoot the rails by about 55 mV at the edges, against 1.98 V. The same device is the worst at tt (1.894 V)
and slow (1.700 V). In the core the largest figure is 1.977 V at fast, the parking PMOS's gate with en low
(the on-chip supply), and in the followers 1.718 V (stress at tt, slow and fast, schematic, signoff sim, commits
5bb6f66 and fde6b85).

That latch went with the leaner readout; the two-inverter port's own overstress is the entry "Limiter input
below ground at power-up".

## Varactor gate bias made in each core
The first MIM-coupled core made its varactor gate bias in each core, from a 0.5/1.3 um device on the tail rail
into 110 kohm. vco_tune at tt then gave df/f per dI/I of +0.040 against -0.030 before, because a change of that
device's current moves the gate bias: the difference is about 110 ppm of frequency for each millivolt of gate
bias, since the gate bias sits under the detune varactors exactly as a detune line does. A per-core device that
small mismatches by several percent, which is tens of millivolts and thousands of ppm between elements against
the plan's 100 ppm. The generator now sits in the bias cell and its vg is shared by the four cores (vco_tune
at tt, schematic, signoff sim, commit 8717149).

## Steering reach just short at tt, steps graded (open)
With the MIM-coupled core, steer reaches 39.06 degrees at tt, 38.43 at slow (row: 40) and 41.25 at fast. Two
things show in the runs. At tt the array is already steered at zero outer detune (-15.3, -30.7 and -31.0
degrees, and -17.8, -30.4 and -26.7 at slow), the Z1
state above, because the common tune of 0.9 V that the array benches use now sits near the top of the band
(2.643 GHz, against 2.287 to 2.635 GHz over 0 to 1.8 V): with the gates at about vdd - 0.6 V the main
varactor finishes its swing by about 0.9 V at tt. At fast the zero state is in phase (0.1 to 0.2 degrees), but
the steps grow along the chain (-41.2, -57.3 and -77.3 degrees at the last level), so the smallest step sets
the reach. The grading and the zero-detune state belong to the coupling network and ksplit, which are tuned on
this core; a gate bias nearer vdd - 0.5 V, or a gate node of its own for the main varactor, would move the band
centre back toward 0.9 V within the ratings (steer at tt, commit f3fc64d, and at slow and fast, commit
438c9f7, schematic, signoff sim).

## Off current read through the tester relay
The first off figures were taken over the last 100 ns before ibias returns, and the tester relay closes 20 ns
before that and dumps its channel's charge into the pin. With the detector ports taken out that read 23 uA at
tt, against 2.5 nA from an operating point with no bias. The off window now ends 50 ns before ibias returns,
and the off phase lasts 39.6 us, which gives 0.047 uA (standby on a copy without the ports, tt, schematic,
commit 60c0467).

## Test-enable header leaked at fast
The first header of each element's ports was a 200/0.15 um PMOS. Outside test the four headers, the ports and
the mux drew 12.5 uA at ff, 1.98 V and 85 C against 10 uA, nearly all of it the headers' subthreshold leakage
(3.1 uA each). At L = 0.25 um the leakage of one header fell to about 1 nA, and 400 um of width keeps its drop
near 60 mV at fast. The detector then draws 0.26 uA outside test at fast (mostly the mux), 0.0015 uA at tt
and 0.00005 uA at slow (port_off, schematic).

## Time step of 16 ps too coarse
Against 8 ps, a 16 ps maximum step moved the steered steps by up to 0.24 degrees and the frequency by 0.35%
(stepcheck at tt, schematic, test off), above the 0.2 degree bound. The array benches take 12 ps, which moved
them by 0.145 degrees and 0.197% against 6 ps.

## Tune reads unlocked at 1.8 V with the ports off
With test off, `tune` at tt read only one output locked at vtune 1.8 V (tune at tt, schematic, 12 ps step).
The zero-detune state at vtune 0 V now sits at -1.2, -1.7 and -1.2 degrees instead of -2.0, -2.8 and -2.0,
and after the tune step the array drifts away from it toward the same steered state as before (-15.5, -24.1
and -19.1 degrees at 320 ns), still moving by 0.8 to 1.3 degrees over the last 50 ns. Starting nearer the
in-phase state, it takes longer to leave it. This is the instability of the in-phase state at zero detune
(review finding Z1), which the ports' load shifts. The bench was not lengthened, because that would only let
the array settle into the wrong state; the row stays failing until the in-phase state is made stable.

## Production-test sequence timed out
The production test at tt for 30 degrees (signoff sim, schematic) found its detune in one trial (-28.4, -32.0
and -28.0 degrees at 70 mV, test off), but its 1.72 us read sequence in test mode ran past the search's
3000 s limit on a machine shared with other runs, where the same-length `system` run took 53.7 CPU-minutes.
No production-test figure came from this run.

## Test-mode runs cost more than the budget allows
The runs that read the detectors (`system` and the production test's read sequence, 1.72 us each) cost about
52 CPU-minutes each at tt on this machine. The first explanation, that the limiters' edges set the time step,
was wrong. Short runs of the system deck at tt (the first 160 to 250 ns, schematic, decks outside the
repository, commit 05ee5df) showed two causes:
- The deck with the ports off took as many time points as with them on (44.9 against 45.8 thousand in 250 ns),
  but with the readout's cells replaced by their input capacitors the same 160 ns took 35 CPU-s against 338.
  ngspice spends about 6 us per MOSFET and Newton iteration, powered or not, and the readout held 356 of the
  446 MOSFETs. The readout is now 156 MOSFETs (see the changes to the plan).
- With the sequencer's co-simulation removed the same 160 ns took 21.0 instead of 32.4 thousand time points,
  69 instead of 130 thousand iterations and 134 instead of 338 CPU-s. A single XSPICE adc_bridge with nothing
  behind it cost as much as the whole co-simulation (31.0 thousand points), and stopping the clock changed
  nothing, so the event-driven machinery itself is the cost, not the sequencer's edges. The sequencer's
  inputs come from the tester alone, so its outputs are now found once in Icarus (benches/seq_replay.py) and
  replayed as sources ahead of the kit's output buffers.
Tried first, each on that 160 ns deck: reltol 3e-3 (241 CPU-s, but only 6% off the step-check deck, which has
no co-simulation), trtol 20 and itl4 40 (no change at all), chgtol 1e-13 with trtol 20 (275), abstol 1e-9 with
vntol 1e-4 (333), bypass (14% off a 250 ns run in test mode), and the Sparse solver instead of KLU (8% slower).

## Locking range below 2% with 295 ohm coupling halves
The lock-range bench at fast on the merged array (coupling halves of 2.85/1.325 um, 295 ohm each at tt) held
all four locked up to the coarse level of 1.6% and lost lock at 1.9% (lockrange at fast, schematic, signoff sim,
commit 3a26d2a). The fine stair was stopped, so the run gave no figure. The cross capacitors used to cancel a
leading coupling phase, and without them only the in-phase part dw_L cos(Phi) of the coupling holds the
array (review finding C5). Halves of 2.85/0.7 um (223 ohm at tt, a copy of that commit with only L changed) gave
2.20% at fast with an unlocked state at 2.255%, but at the crossing (ss, res and cap high, 1.62 V, 85 C) they
still held only up to 1.6% and lost lock at 1.9% (coarse stair only, stopped). The halves are now 2.85/0.5 um,
the generator's shortest length (200 ohm at tt), which gives 2.097% at the crossing with an unlocked state at
2.150% (lockrange through the crossings configuration, schematic, commit cc52137), and 2.369% at fast with
an unlocked state at 2.428% (lockrange at fast, same commit). The margin at the crossing
is only 0.1%, and the head resistance is now more than half of each half, so a shorter body can't widen the
range further. More range would have to come from the coupling phase itself.

## Locking range just under 2% at tt with 200 ohm halves (open)
With the 2.85/0.5 um halves the lock-range bench at tt held all four locked at 1.996% and lost lock at 2.046%
(lockrange at tt, schematic, signoff sim, commit cc52137), against 2.369% at fast and 2.097% at the crossing,
so tt and not fast is now the smallest sign-off corner. The halves are at the generator's shortest length,
so this row needs the coupling phase mended (review finding C5) or a second path per half. At slow it held
1.856% and lost lock at 1.9% (lockrange at slow, schematic, signoff sim, commit fb95d4e).

## Steering reach set by the stair with 200 ohm halves
At fast the steer bench reached 31.65 degrees (31.89 on the plus side) with all four outputs locked at its last
level of 0.16 V of outer detune, and the zero state in phase (-0.004 to 0.007 degrees); the amplitude spread was
3.62% (steer at fast, schematic, signoff sim, commit cc52137). The wider locking range needs more detune for each
degree, and with 295 ohm halves the same bench reached 41.25 degrees. The array is still locked at the stair's
end, so the row needs a stair that reaches further before it says anything about the design. The stair now
goes to 0.25 V, and the array itself sets the reach (next entry).

## Steering reach set by the coupling phase at tt (open)
With the stair taken to 0.25 V the array loses lock between 0.13 and 0.17 V of outer detune: the reach is 32.77
degrees at tt, 27.82 at slow and 34.04 at fast (steer, schematic, signoff sim, commit fb95d4e), well short of the 90
degrees that a chain with a purely in-phase coupling would hold. The first circuit's cross capacitors cancelled
a leading coupling phase of about 45 degrees, which puts the lock edge near 90 - 45 degrees; without them the
lead is back. We think it comes from the varactors' amplitude-to-frequency conversion: the MIM-coupled core
moves its frequency by -0.075 per unit dI/I at vtune 0.9 V (vco_tune, schematic), against -0.030 for the first
circuit, and a resistive link lowers an element's amplitude by (1 - cos) of the phase difference, which that
conversion turns into a frequency shift, the cos term of a coupling phase. Three attempts are recorded: the
first core with its cross capacitors (45.3 degrees at tt, but Z1), the MIM-coupled core with 295 ohm halves
(39.06 at tt, 38.43 at slow, 41.25 at fast), and with 200 ohm halves (33.4 at tt, 31.65 at fast with the
stair's end still locked). The next attempt is on the core: a varactor bias point where the conversion is small
at the benches' common tune, or a lag on the links that does not turn phase into amplitude.


## Three switches in series settled slower than the transmission gates
The lean mux was first tried as a two-level nfet tree with a separate en switch after it (11 MOSFETs). With
32/0.15 LVT switches, a 48 um en switch and a fast select inverter, mux_settle read 44.63 ns at tt, 50.30 at
slow and 38.68 at fast, against 43.62, 49.46 and 37.86 for the transmission-gate cell (diagnostic copies of
mux_settle with the tree as a subcircuit, schematic). Wider switches did not help, because every micron added in
the path adds about as much capacitance as it saves in Ron. The en switch is gone. en is now passed onto the
second-level gates, through a transmission gate and with a pull-down for each, so every path holds two
switches. That cell has 16 MOSFETs and reads 43.43, 48.98 and 37.58 ns (mux_settle, schematic, signoff sim,
commit 7986c4f).

## First-level switches overlapped on a rising sel0
sel0 drives the in1 and in3 switches directly, while sel0_b lags it by the inverter's delay. With a 1 um pfet
and a 2 um nfet in that inverter, both first-level switches conducted for about 1 ns after sel0 rose, so in0's
2 pF took charge from in1 and the pin (in0 rose from 0.100 to 0.132 V) and settling took about 0.4 ns longer
(diagnostic copy of mux_settle at tt, schematic). The inverter is now 8/0.15 for both devices.

## seq_drive read the mux while it moved
seq_drive took each read at the falling edge of sample, which is the clock edge on which the mux moves. The
transmission-gate cell's decoder delayed the move by about 0.2 ns, which was just enough. The new cell starts
to move as soon as sel0 passes the switch threshold, so the reads of channels 0 and 1 came out 1.0% and 4.8%
off (seq_drive at tt, schematic, signoff sim, commit 7986c4f). The bench now reads tp in the middle of each
sample pulse, where the tester reads it and where the system bench judges its reads, and gives 9 reads with a
worst error of 0.109% at tt, slow and fast.

## Limiter input below ground at power-up
With the leaner readout the stress bench read 2.054 V at tt and 2.041 at fast, |Vgs| of the A port's first
limiter pfet, and 1.920 at slow (stress, schematic, signoff sim, commit 629e7e4). The bench raises en with
test_en already high. Each follower's output falls from about 1.5 V (sink off) to about 1.0 V as its sink turns
on, and the 7.2 pF coupling capacitors carried that step onto the port's input and, through the 5.4 kohm
returns, onto the trip node, whose replica had only begun to charge its 7.2 pF bypass. The limiter input sat at
-0.27 to -0.55 V for some 50 ns with the port supply already at 1.78 V (diagnostic copy of the stress deck at tt).
Splitting the bypass alone (60x28 to the port supply, 60x32 to ground) made trip start at 0.83 V, but the
follower's step still pulled it down to 0.39 V and the pfet saw 2.26 V. With 25x25 coupling capacitors as well
(1.3 pF, still a tenth of the filter's impedance at 2.44 GHz) the input follows trip within 7 ns and the ports
read 1.776 V at tt and 1.919 at fast.

That left the test switch's NAND at fast: 1.984 V |Vgd| on the test_en pfet, because the tester holds test_en at
1.98 V against the board while the chip's ground moves by a few mV through the package. A 3.5/0.35 res_high_po
into a 14x14 MIM to the local ground on each of en and test_en makes the gates follow that ripple. The element
now reads 1.8005 V at tt, 1.6325 at slow and 1.9797 at fast (stress, schematic, signoff sim, design of this
entry). The ports' quadrature moved from 88.26 to 87.37 degrees and pd_law_array's worst error from 4.71 to 4.91
degrees at tt (pd_duty and pd_law_array, schematic, before and after).

## Timestep too small at the minus state's detune step
With the sequencer replayed as PWL sources, the system and production-test transients stopped at 1.16 us, the
start of the minus state's detune step, with 'timestep too small' at tt, slow and fast (system at each corner,
prodtest at slow for 40 degrees, schematic). The plus state's step at 620 ns passed. More Newton iterations
(itl4 25 and 100), a 2 ns ramp and a step moved by 3 ns all stopped at the step's first corner at tt. The
outer detune lines are now behavioural sources with tanh edges about 1 ns long, which set no breakpoint, and the
system run at tt completes (286 CPU-seconds on the design machine).

## Ports overstressed at the test_en edge (open at fast)
A review of the leaner readout (design review N2) found that `stress` judged only settled windows and held
test_en high throughout. With test off the ports' nodes had no DC path, so the followers' step at en left the
trip node and the limiter inputs below ground, and a later test_en put 2.60 V on the A port's first pfet at
fast. `stress` now raises en with test off, test_en 58 ns later, then drops and raises en again with test_en
high, and judges the whole run. On the ports of the previous entry that read 2.086 V at fast, at the A port's
first stage 2 to 5 ns after test_en, and 2.22 V on a follower's sink after en rose with test_en high, because
the port supply jumped and the split bypass pushed the undriven output up (diagnostic stress runs at fast).

Three changes followed. A 4/0.15 nfet holds trip at vss and another holds vport at vss outside test. The
NAND's en nfet is 0.42/4, so the header's gate falls over about 50 ns and vport ramps up while the inputs follow
trip. The test_en nfet stays 2/0.15 at the bottom of the stack, because with both devices long the stack's
middle node was kicked to 2.15 V by the test_en edge. `stress` then reads 1.828 V at tt, 1.939 at slow and
2.017 at fast. What is left at fast is the supply: with the bench's package (0.2 ohm and 1 nH each side) and
21.6 pF decap the local supply rings to 2.00 V after each en edge and ripples to 1.996 V when settled, so any
device with the whole local supply across it reaches about 2.00 V. A further 72 pF damped by 5 ohm still left
1.990 V (diagnostic copy of the stress deck at fast). This is the third attempt at the rating at fast; the
figure stands in the pending list.

## Ports powered with ibias removed
The standby bench held en low through the ibias-removed phase, so off was only ever read with en low. With en
and test_en left high the test switches kept the ports powered: 15.0 mA at fast (standby with en raised in the
off phase, schematic, on the bias cell before this change), against 10 uA. The bias cell's enable output now
falls when boff rises, and the same run reads 0.355 uA.

## Production-test steps below target at tt after the lead (open)
With the lead MIMs across the coupling halves, `prodtest` at tt missed its target by 2.38 and 2.66 degrees at
20 and 30 degrees (1.42 and 1.04 before; CI run of 3202ae4, schematic). The lead lowered the step per volt of
outer detune by about 5%, so the first search trial at 30 degrees now lands at 29.35, inside the search's
1.5 degree tolerance, and the read sequence then gives steps about 1.3 degrees below the trial's at the same
detune (27.5 to 28.8 against 28.9 to 30.2). The sequence moves the detune lines within the run, and part of
that step lands on the varactor gates behind their 0.54 Mohm for microseconds (review finding Q4). The fix is
the gate node's time constant, which the work at the band centre takes up; the row stays pending.
