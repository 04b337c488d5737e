# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made.

## Time step stalls at enable
The element bench died with "timestep too small" at the enable edge. The seeded noise source steps on a 20 ps
grid, and one step landed exactly on the 200 ps enable edge. The random source now starts 5 ps off the ns grid
and its steps are rounded by 1 kohm and 5 fF.

## Tank amplitude short of the budget
With 1.5 mA tails the differential amplitude was 0.67 V at tt and 0.58 V at slow (row: 0.6 V), because the
effective tank resistance is about 350 ohm rather than the 500 ohm that the plan assumed (varactor loss and
the follower gates). The bias master was narrowed from 5.33 to 4 um so the tails mirror 40 times (2 mA), and
the amplitude at slow is then 0.78 V (vco_tune, schematic).

## Detune reach short at slow
The first detune varactor gave 3.44% of reach toward vdd at slow, because the C-V midpoint moves up there. It
was made 10% larger and the main varactor widened to keep 2.28 to 2.64 GHz at tt.

## Sink rail mirror starved
The PMOS that copies the master current to the sink rail was 4/1 um and needed 1.5 V of gate drive, leaving
0.23 V on the copy's drain. It is now 40/1 um.

## Ground package changes the amplitude
With a 1 nH, 0.2 ohm package on vss as well as vdd, one element alone read 0.86 V instead of 0.67 V, because
the on-chip ground bounces about 30 mV at the carrier. Every bench keeps the package on both rails, as the
port table gives, and measures rails against the on-chip vss.

## Detector operating point singular
The node between the B port's coupling capacitor and its filter capacitor had no DC path. A 100 kohm resistor
to the trip-point node was added there, in both ports, so the A and B filters stay equal.

## Limiter duty cycle 62 to 74%
A plain two-inverter chain is bandwidth-limited at 2.44 GHz, so the first inverter's output sits off the next
one's trip point. The second stage was AC-coupled and biased at the trip point too.

## Detector law stuck for 700 ns in its bench
Sources given a phase term start off their DC level, and the operating point charged the coupling capacitors
to an offset that decays over about 720 ns. The bench now sets the phase as a start delay.

## Array loses lock near 25 degrees
On the steer bench at tt the steps at 0.2 V of outer detune were 25.5, 18.0 and 16.4 degrees, and at 0.3 V the
array unlocked, where an ideal chain with this coupling would hold to about 90 degrees. The pair next to the
element whose detune line rises always carried the largest step. The cause was not found at first, so the
steering, uniform, locking-range and production-test rows stayed open and the system bench steered by 0.1 V
(about 9 degrees). The causes are in "Steering mended" below.

## Run time of the array
The first system run at tt did not finish in 30 minutes. The detector ports held 70% of the devices, and the
seeded random sources put a breakpoint every 20 ps through the whole run, which took a third of the time
steps. The noise now comes from PWL streams that stop after 40 ns (benches/kick.py), the detector was made
leaner, and the maximum step is 8 ps, at which the steps are no longer cut by the truncation error. A 320 ns
tune run went from 5.3 to 1.5 CPU-minutes.

## Read judged while the mux moved
The system bench first reported the select lines 0.8 V off their rails during the reads. The mux moves on the
clock edge that ends sample, and the check took the whole pulse. Each read is now judged on the middle 80% of
its sample pulse.

## Steering mended: package pumping and a leading coupling phase
Short runs at tt found two causes of the early unlock. The tune and detune lines were decoupled only to the
board, so the package's ground bounce at twice the carrier pumped every varactor alike, and about 20 pF of
on-chip MIM on each line fixed that. A coupling phase of about +45 degrees (York fit to the steered runs) then
made the step next to the rising detune line 15 degrees larger than the one at the other end. Lagging 98 fF
cross capacitors on the links cancelled it, with ksplit moved from 0.2 to -0.1. At tt the steps became 28.6,
32.2 and 28.2 degrees at 0.07 V, and the array held 45 degrees at 0.16 V (steering trials on the schematic).

## Detector law off by 13 to 46 degrees
The B port fed the mixer through a compensated divider of about 1.9 kohm, larger than the 1 kohm filter
resistor, and charge sharing with the switch nodes at every gate edge broke the averaging that the law relies
on. The mixer now takes full-swing waves from both ports through resistive dividers of about 800 ohm, and it
is built as two halves with the ports' roles swapped so the gate-to-signal skew cancels. Dummy switches in
antiphase remove the injected charge that had read V0 4.7% high. The law then reads within 2.1, 2.3 and 2.7
degrees at tt, slow and fast (pd_law, schematic).

## Filters' poles apart by the limiter's input capacitance
The B filter ignored the limiter input capacitance across its R, which put the quadrature 1.5 degrees off at
tt. Both filters' capacitors are now reduced by that capacitance.

## Limiter at slow
Inverters biased at their own trip point at ss, -40 C and 1.62 V have about 0.1 V of overdrive and no gain at
2.44 GHz, so the first limiter never toggled at slow. The gain stages are now low-Vt devices, the second stage
is biased from the trip replica rather than from its own output (self-bias made its duty follow the input
amplitude), and weak cross-coupled pairs hold the duty near 50%.

## Test mux switches
Standard-Vt transmission gates had 4.5 kohm at tt and 66 kohm at slow near 0.8 to 1.0 V, because neither
device conducts there at 1.62 V and -40 C. The channel switches are low-Vt (12/0.15 and 48/0.35), 629 ohm at
worst.

## Sequencer clocked twice in co-simulation
An input between the bridge thresholds reaches the logic as X, and 0 to X then X to 1 are two rising edges to
the flip-flops. The co-simulation wrapper keeps each input's last known level.

## Production-test bench reads no supply
Every prodtest run ended with "the deck sets no numeric .param vdd", because the read check took vdd from the
deck's own .param lines and the search bench's decks include the corner header rather than hold it. The search
benches now pass the corner's supply (SIGNOFF_VDD) to the read check, which fails on a supply that is not a
positive number.

## Lock range read unlocked at its first stair level
At tt in CI the first stair level (0.6%) read unlocked although every level from 1.0 to 1.9% held. The stair
started at 120 ns with 60 ns levels, which left 10 ns to settle before each 50 ns lock window, and the array
had not finished locking from enable. The stair now starts at 200 ns with 90 ns levels (40 ns to settle). The
design runs then read 2.15, 2.63 and 2.05% at tt, slow and fast, each with an unlocked level within 5% above.

## Production-test reads 2 to 8 degrees low (open)
The production test at tt for 30 degrees read the steps -28.7, -32.3 and -28.3 as 24.7, 28.9 and 26.0 degrees,
and the mirror steps as 20.2, 25.2 and 22.5 (8.04 degrees worst against 5). Steady array runs at tt
(schematic, diagnostic decks outside the repository) showed what the law bench leaves out. Every follower
output carries a common-mode second harmonic of about 0.04 V peak, which the single-ended limiters pass on,
the on-chip ground sits 6.3 mV above the tester's (about 1 degree at 30 degrees), and once steered the
amplitudes spread from 0.21 to 0.25 V a side, which the ports' delays follow.

One attempt is recorded. A cross-coupled inverter pair on the limiters' first stage (1/2 um) cut the law bench
error with equal amplitudes from 3.6 to 1.2 degrees, but the steady array's worst read error only went from
7.0 to 6.5 degrees and the unequal-amplitude law bench error grew from 5.8 to 7.4 degrees, so it was not
taken. The bench pd_law_array now holds the array's inputs and reads 5.5 degrees worst at tt (schematic,
signoff sim). The next attempt has to make the port delay independent of amplitude and reject the common mode
ahead of the limiters. The production-test rows stay in signoff/pending.

## Array steered itself at zero outer detune
At zero outer detune the tune bench at tt read steps of -15.3, -23.7 and -18.8 degrees at vtune 1.8 V, and the
mirrored kick gave the mirror image. The lagging cross capacitors made the in-phase state unstable. A lagging
link gives the lagging element the larger swing, and at high tune the varactors turn a larger swing into a
lower frequency, so that element falls further behind. The cross capacitors are now out, with two 98 fF MIMs
on every tank in their place. The tune bench then read 0.010, 0.007 and 0.011 degrees at worst at tt, slow and
fast (vtune 0, 0.9 and 1.8 V, both kicks, signoff sim, schematic, with the current core and the floorplan
loads).

## Zero-detune bow from the line floorplan
With the tune and detune lines modelled as 0.9 nH segments between the cores' taps and fed at the middle of
the row, the tune bench at tt read a mirror-symmetric bow of -4.94, 0 and +4.94 degrees at vtune 0 V. The
varactors pump their taps at twice the carrier, and only the inner cores' taps saw the line's feed there, so
the inner and outer elements ran at slightly different frequencies. Each tap now reaches its line through its
own res_high_po (1.41 by 1.41 um) and sees only its own bypass at 2f. A short run at vtune 0 V then read
-0.01, 0.00 and 0.01 degrees at 200 ns (tt, schematic, diagnostic deck).

## End steps apart at 30 degrees
With purely resistive links and ksplit = -0.05, `uniform` with no mismatch (schematic, signoff sim, commit
785dea8) read steps of -31.94, -30.82 and -29.73 degrees at slow (2.21 of spread) and -30.50, -30.65 and
-31.11 at tt (0.60). The cause is an even part of the coupling function, which the inner elements collect from
two links and the ends from one, and ksplit cannot touch it. A lead on the links moves the end-step difference
the same way at both corners. The lead MIMs sit in the core, 20 fF across each coupling half, and give 1.213,
1.258 and 0.406 degrees of spread at tt, slow and fast (row even_steps, at most 2). From tank to tank they
would have needed a 300 um run whose load bowed the zero-detune state by 1.4 degrees (review finding L1). With
10 fF across each link side the lead cost steering reach at tt, 31.04 degrees against 32.82 (schematic,
signoff sim, commit 60a38ab).

## Locking range below 2% at fast and at the crossing (open)
Quick stairs of the whole array (diagnostic decks around the lock-range bench's own functions, schematic,
vtune 0.9 V, 90 ns levels from 200 ns) held all four locked at 1.27% of free-running detune and lost lock at
1.9% at fast and at the crossing (ss, res and cap high, 1.62 V, 85 C), with the middle link broken. These
stairs jump from 1.27 to 1.9% at once, so the lock-range bench itself has to confirm the figure, and it was
not run on this netlist. The earlier lock-range figures (2.05% at fast) were taken with the cross capacitors
and the first core. The locking-range row stays in signoff/pending.

## Array leaves the in-phase state at the top of the tune range
With the varactors coupled to the tank through MIM, the tune bench read the array unlocked at vtune 1.8 V at
tt and slow while the frequency held, and at tt the steps grew from -0.2 degrees at 200 ns to -5.9, -8.9 and
-6.7 degrees at 320 ns (tune at tt, slow and fast, schematic, signoff sim, commit befd691). This is review
finding Z1 on the new core, caused by the coupling network's phase against frequency. Taking the cross
capacitors off the links mended it (see "Array steered itself at zero outer detune"), and every zero-detune
step then stayed within 0.011 degrees at tt, slow and fast.

## Tail rail held up long after ibias is removed
The first standby run left the tail rail at 0.197 V 5.6 us after ibias was removed (tt). The rail's 51 pF
drains only through the master diode, so in subthreshold it decays with the logarithm of time. A bias-absent
clamp in the bias cell now pulls the master node and the rail to vss once the master carries less than about
four times a weak PMOS's current, and it sinks less than 50 uA, so ibias can still lift the master. The
standby bench opens the tester's channel with a relay once the source is off, because the source's 1 Mohm
shunt would feed the master about 1 uA. The rail then falls to 12 mV at tt and 23 mV at slow 11.6 us after
removal and returns to 0.95 V with ibias (standby, schematic, signoff sim, commit 8717149).

## Standby and off currents held up by the detector ports
With en low the tails park 8.48 mA at tt, but the whole array still drew 21.51 mA at tt and 13.52 mA at slow,
and 9.92 mA at tt and 4.11 mA at slow with ibias removed (standby, schematic, signoff sim, commit 8717149).
The rest is the detector ports' self-biased limiters, which stay on until their test-mode switch is added. A
copy of the netlists without the ports and mixers gave 8.647 mA in standby and 0.047 uA with ibias removed at
tt (diagnostic run outside the repository). The test switch now powers the ports only in test mode, and
`standby` reads a margin of 0.840 mA and 0.053 uA off at tt (signoff run of commit f302636, schematic).

## Detector port limiter above the rating at fast
The stress bench read 2.034 V of |Vgd| at fast in the B port's limiter latch (xportb.xmnx3p) against 1.98 V,
and the same device was the worst at tt, 1.894 V, and at slow, 1.700 V (stress at tt, slow and fast,
schematic, signoff sim, commits 5bb6f66 and fde6b85). The latch's nodes overshoot the rails by about 55 mV at
the edges. That latch went with the leaner readout, and the two-inverter port's own overstress is the entry
"Limiter input below ground at power-up".

## Varactor gate bias made in each core
The first MIM-coupled core made its varactor gate bias in each core, from a 0.5/1.3 um device on the tail rail
into 110 kohm, and vco_tune at tt gave df/f per dI/I of +0.040 against -0.030 before. The gate bias sits under
the detune varactors just as a detune line does, so each millivolt of it moves the frequency by about 110 ppm.
A per-core device that small mismatches by several percent, which means thousands of ppm between elements
against the plan's 100 ppm. The generator now sits in the bias cell and its vg is shared by the four cores
(vco_tune at tt, schematic, signoff sim, commit 8717149).

## Steering reach just short at tt, steps graded (open)
With the MIM-coupled core, steer reached 39.06 degrees at tt, 38.43 at slow (row: 40) and 41.25 at fast (steer
at tt, commit f3fc64d, and at slow and fast, commit 438c9f7, schematic, signoff sim). At tt and slow the array
was already steered at zero outer detune (the Z1 state), because the benches' common tune of 0.9 V sits near
the top of the band (2.643 GHz, against 2.287 to 2.635 GHz over 0 to 1.8 V). At fast the steps grow along the
chain (-41.2, -57.3 and -77.3 degrees at the last level), so the smallest step sets the reach. The grading and
the zero-detune state belong to the coupling network and ksplit. A gate bias nearer vdd - 0.5 V, or a gate
node of its own for the main varactor, would move the band centre back toward 0.9 V within the ratings.

## Off current read through the tester relay
The first off figures were taken over the last 100 ns before ibias returns, and the tester relay closes 20 ns
before that and dumps its channel's charge into the pin. With the detector ports taken out that read 23 uA at
tt, against 2.5 nA from an operating point with no bias. The off window now ends 50 ns before ibias returns
and the off phase lasts 39.6 us, which gives 0.047 uA (standby on a copy without the ports, tt, schematic,
commit 60c0467).

## Test-enable header leaked at fast
The first header of each element's ports was a 200/0.15 um PMOS. Outside test the four headers, the ports and
the mux drew 12.5 uA at ff, 1.98 V and 85 C against 10 uA, nearly all of it the headers' subthreshold leakage
(3.1 uA each). At L = 0.25 um the leakage of one header fell to about 1 nA, and 400 um of width keeps its drop
near 60 mV at fast. The detector then draws 0.26 uA outside test at fast (mostly the mux), 0.0015 uA at tt and
0.00005 uA at slow (port_off, schematic).

## Time step of 16 ps too coarse
Against 8 ps, a 16 ps maximum step moved the steered steps by up to 0.24 degrees and the frequency by 0.35%
(stepcheck at tt, schematic, test off), above the 0.2 degree bound. The array benches take 12 ps, which moved
them by 0.145 degrees and 0.197% against 6 ps.

## Tune reads unlocked at 1.8 V with the ports off
With test off, `tune` at tt read only one output locked at vtune 1.8 V (tune at tt, schematic, 12 ps step).
After the tune step the array drifts toward the same steered state as before (-15.5, -24.1 and -19.1 degrees
at 320 ns) and is still moving by 0.8 to 1.3 degrees over the last 50 ns. This is the instability of the
in-phase state at zero detune (review finding Z1), which the ports' load shifts. The bench was not lengthened,
because that would only let the array settle into the wrong state, and the row stays failing until the
in-phase state is made stable.

## Production-test sequence timed out
The production test at tt for 30 degrees (signoff sim, schematic) found its detune in one trial (-28.4, -32.0
and -28.0 degrees at 70 mV, test off), but its 1.72 us read sequence in test mode ran past the search's 3000 s
limit on a machine shared with other runs, where the same-length `system` run took 53.7 CPU-minutes. No
production-test figure came from this run.

## Test-mode runs cost more than the budget allows
The runs that read the detectors (`system` and the production test's read sequence, 1.72 us each) cost about
52 CPU-minutes each at tt. Short runs of the system deck at tt (schematic, decks outside the repository,
commit 05ee5df) showed two causes. ngspice spends about 6 us per MOSFET and Newton iteration, powered or not,
and the readout held 356 of the 446 MOSFETs, so the readout is now 156 MOSFETs. XSPICE's event-driven
machinery was the other cost, since without the sequencer's co-simulation 160 ns took 134 instead of 338
CPU-s. The sequencer's outputs are now found once in Icarus (benches/seq_replay.py) and replayed as sources.

## Locking range below 2% with 295 ohm coupling halves
With coupling halves of 2.85/1.325 um (295 ohm each at tt) the lock-range bench at fast held all four locked
up to the coarse level of 1.6% and lost lock at 1.9%, and the fine stair was stopped, so the run gave no
figure (lockrange at fast, schematic, signoff sim, commit 3a26d2a). Without the cross capacitors only the
in-phase part dw_L cos(Phi) of the coupling holds the array (review finding C5). Halves of 2.85/0.7 um (223
ohm, a copy of that commit with only L changed) gave 2.20% at fast with an unlocked state at 2.255%, but at
the crossing (ss, res and cap high, 1.62 V, 85 C) still lost lock at 1.9% (coarse stair only, stopped). The
halves are now 2.85/0.5 um (200 ohm), the generator's shortest length, which give 2.097% at the crossing with
an unlocked state at 2.150% and 2.369% at fast with an unlocked state at 2.428% (lockrange through the
crossings configuration and at fast, schematic, commit cc52137). More range has to come from the coupling
phase itself.

## Locking range just under 2% at tt with 200 ohm halves (open)
With the 2.85/0.5 um halves the lock-range bench at tt held all four locked at 1.996% and lost lock at 2.046%
(lockrange at tt, schematic, signoff sim, commit cc52137), against 2.369% at fast and 2.097% at the crossing,
so tt is now the smallest sign-off corner. At slow it held 1.856% and lost lock at 1.9% (lockrange at slow,
schematic, signoff sim, commit fb95d4e). The halves are at the generator's shortest length, so this row needs
the coupling phase mended (review finding C5) or a second path per half. The row stays in signoff/pending.

## Steering reach set by the stair with 200 ohm halves
At fast the steer bench reached 31.65 degrees (31.89 on the plus side) with all four outputs locked at its
last level of 0.16 V of outer detune and the zero state in phase (-0.004 to 0.007 degrees), with 3.62% of
amplitude spread (steer at fast, schematic, signoff sim, commit cc52137). With 295 ohm halves the same bench
reached 41.25 degrees, because the wider locking range needs more detune for each degree. The array was still
locked at the stair's end, so the figure said nothing about the design. The stair now goes to 0.25 V, and the
array itself sets the reach (next entry).

## Steering reach set by the coupling phase at tt (open)
With the stair taken to 0.25 V the array loses lock between 0.13 and 0.17 V of outer detune, and the reach is
32.77 degrees at tt, 27.82 at slow and 34.04 at fast (steer, schematic, signoff sim, commit fb95d4e), well
short of the 90 degrees of a purely in-phase coupling. Without the first circuit's cross capacitors the
leading coupling phase of about 45 degrees is back. We think it comes from the varactors'
amplitude-to-frequency conversion, -0.075 per unit dI/I at vtune 0.9 V on the MIM-coupled core (vco_tune,
schematic) against -0.030 on the first circuit. Three attempts are recorded:
- the first core with its cross capacitors, 45.3 degrees at tt, but with Z1
- the MIM-coupled core with 295 ohm halves, 39.06 degrees at tt, 38.43 at slow and 41.25 at fast
- the same core with 200 ohm halves, 33.4 degrees at tt and 31.65 at fast with the stair's end still locked

The next attempt is on the core, either a varactor bias point where the conversion is small at the benches'
common tune or a lag on the links that does not turn phase into amplitude. The steering row stays in
signoff/pending.

## Three switches in series settled slower than the transmission gates
The lean mux was first tried as a two-level nfet tree with a separate en switch after it (11 MOSFETs).
mux_settle read 44.63 ns at tt, 50.30 at slow and 38.68 at fast, against 43.62, 49.46 and 37.86 for the
transmission-gate cell (diagnostic copies of mux_settle, schematic), and wider switches add about as much
capacitance as they save in Ron. The en switch is gone, and en now reaches the second-level gates through a
transmission gate with a pull-down for each, so every path holds two switches. That cell has 16 MOSFETs and
reads 43.43, 48.98 and 37.58 ns (mux_settle, schematic, signoff sim, commit 7986c4f).

## First-level switches overlapped on a rising sel0
sel0 drives the in1 and in3 switches directly, while sel0_b lags it by the inverter's delay. With a 1 um pfet
and a 2 um nfet in that inverter, both first-level switches conducted for about 1 ns after sel0 rose, so in0
rose from 0.100 to 0.132 V and settling took about 0.4 ns longer (diagnostic copy of mux_settle at tt,
schematic). The inverter is now 8/0.15 for both devices.

## seq_drive read the mux while it moved
seq_drive took each read at the falling edge of sample, which is the clock edge on which the mux moves. The
new cell starts to move as soon as sel0 passes the switch threshold, without the 0.2 ns decoder delay of the
transmission-gate cell, so the reads of channels 0 and 1 came out 1.0% and 4.8% off (seq_drive at tt,
schematic, signoff sim, commit 7986c4f). The bench now reads tp in the middle of each sample pulse, where the
tester reads it, and gives 9 reads with a worst error of 0.109% at tt, slow and fast.

## Limiter input below ground at power-up
With the leaner readout the stress bench read 2.054 V at tt, 2.041 at fast and 1.920 at slow on |Vgs| of the A
port's first limiter pfet (stress, schematic, signoff sim, commit 629e7e4). The bench raises en with test_en
already high, and the 7.2 pF coupling capacitors carried each follower's drop (its sink turning on) onto the
port's input and the trip node, so the limiter input sat at -0.27 to -0.55 V for some 50 ns. Splitting the
trip bypass alone still let trip fall to 0.39 V, with 2.26 V on the pfet. With 25x25 coupling capacitors as
well (1.3 pF) the ports read 1.776 V at tt and 1.919 at fast.

That left 1.984 V |Vgd| on the test_en pfet of the test switch's NAND at fast, because the tester holds
test_en at 1.98 V against the board while the chip's ground moves. A 3.5/0.35 res_high_po into a 14x14 MIM to
the local ground on each of en and test_en makes the gates follow that ripple. The element then reads 1.8005 V
at tt, 1.6325 at slow and 1.9797 at fast (stress, schematic, signoff sim, design of this entry).

## Timestep too small at the minus state's detune step
With the sequencer replayed as PWL sources, the system and production-test transients stopped with "timestep
too small" at 1.16 us, the start of the minus state's detune step, at tt, slow and fast (system at each
corner, prodtest at slow for 40 degrees, schematic). The outer detune lines are now behavioural sources with
tanh edges about 1 ns long, which set no breakpoint, and the system run at tt completes (286 CPU-seconds on
the design machine).

## Ports overstressed at the test_en edge (open at fast)
Design review finding N2 noted that `stress` judged only settled windows and held test_en high throughout,
while with test off the ports' nodes had no DC path, so a later test_en put 2.60 V on the A port's first pfet
at fast. `stress` now raises en with test off, test_en 58 ns later, then drops and raises en again with
test_en high, and judges the whole run. The ports of the previous entry read 2.086 V at fast on the A port's
first stage (diagnostic stress runs at fast).

A 4/0.15 nfet now holds trip at vss and another holds vport at vss outside test, and the NAND's en nfet is
0.42/4, so the header's gate falls over about 50 ns. `stress` then reads 1.828 V at tt, 1.939 at slow and
2.017 at fast. What is left at fast is the local supply, which with the bench's package and 21.6 pF decap
rings to 2.00 V after each en edge. A further 72 pF damped by 5 ohm still left 1.990 V (diagnostic copy of the
stress deck at fast). This is the third attempt at the rating at fast, and the figure stands in the pending
list.

## Ports powered with ibias removed
The standby bench held en low through the ibias-removed phase, so off was only ever read with en low. With en
and test_en left high the test switches kept the ports powered, drawing 15.0 mA at fast against 10 uA (standby
with en raised in the off phase, schematic, on the bias cell before this change). The bias cell's enable
output now falls when boff rises, and the same run reads 0.355 uA.

## Production-test steps below target at tt after the lead (open)
With the lead MIMs across the coupling halves, `prodtest` at tt missed its target by 2.38 and 2.66 degrees at
20 and 30 degrees (1.42 and 1.04 before, CI run of 3202ae4, schematic). The lead lowered the step per volt by
about 5%, so the first search trial at 30 degrees lands at 29.35, inside the search's 1.5 degree tolerance.
The read sequence then gives steps about 1.3 degrees below the trial's, because part of the detune step
reaches the varactor gates through their 0.54 Mohm only over microseconds (review finding Q4). The fix is the
gate node's time constant, which the work at the band centre takes up, and the row stays pending.

## The element alone ran off the array's frequency
The band-centre search puts one element at 2.44 GHz, but at the tune it found (0.5055 V) the array ran at
2.4298 GHz, 0.43% below (`steer` at tt, schematic, first design run of the band search). The element alone
had no link runs on its coupling halves. In phase a link carries no current, so its 15 fF a side loads the
two tanks alike: the element now carries 7.5 fF on each of its four link nodes, and the array then ran
within 0.04% of the element (2.4391 GHz at 0.5217 V).

## Mismatch samples ran off band
In the first `signoff run` with the band search (commit f302636) 11 of the 16 `uniform` samples failed the
window, sample 1 at 2.4567 GHz (+0.68%), because with mismatch one element's frequency sits up to 2% from
the array's (the tunes found ran from 0.433 to 0.586 V). `uniform`'s detune trials now also retune on the
array's own frequency, each from DC, and samples 1 and 2 then ran at 2.4384 and 2.4369 GHz.

## Steps graded at the band centre (open)
At the band centre the steps at 30 degrees with no mismatch spread 3.132 degrees at tt and 3.028 at fast
(own row, at most 2), against 1.213 and 0.406 at vtune 0.9 V (CI run of e67b0a0, schematic). The links'
amplitude term (K -0.017 to -0.030 there, review finding K1) grades the steps along the chain, which the
split detune cannot cancel, and the York solve with the measured coupling predicts 2.97 and 3.00 degrees.
The fix is K's zero at 2.44 GHz, the next design change; the row stays pending.

## Integration does not hold the varactor gates' charge (open)
Halving the benches' 12 ps trapezoidal step moved one element's frequency by 2.27% over 3 us at tt, 2.53%
at slow and 2.01% at fast, against 0.1% (`settle`, schematic), because the gate nodes reach their bias only through 0.54 Mohm
and gather each step's charge error. Trapezoidal at reltol 3e-5 converges (0.043% at tt) but costs `steer`
3.4 times the CPU, more than CI has, so the benches keep the default until the gate node gets a shorter time
constant; the pending row integration carries it.

## Most of K comes from the gate node holding its charge
`coupling` reads K from a 12 kohm load on one element within 180 ns of enable. With the gate resistors cut
from 0.54 Mohm to 50 kohm and 5 kohm (design runs of 9da1c69 with only RGP and RGN changed, schematic), K at
tt went from -0.0168 to -0.0140 and -0.0024, and with 5 kohm to -0.0061 at fast and -0.0228 at slow. The
varactors rectify the swing, and within the gate node's time constant a change of amplitude moves the gates'
mean. A 20 mV move of the gates' common mode moves one element by 15 MHz at tt (Kv at the gates -750 MHz/V,
diagnostic decks), so 5 kohm gates would put the gate resistors' noise at about -115 dBc/Hz in the array
against the -124 this term is allowed. The resistors stay at 0.54 Mohm. This is the first recorded attempt at
the cause of K; the row coupling_k stays pending.

## A gate bias that tracks the threshold moves mostly the tune
With the gates on 5 kohm at slow, raising vg by 0.1 and 0.2 V (the bias resistor shortened) moved the band
centre's tune from 0.473 to 0.586 and 0.707 V and K from -0.0228 to -0.0225 and -0.0211 (coupling at slow,
design runs, schematic). The main varactor's operating point at 2.44 GHz is set by the capacitance the tank
needs there, and vg mostly chooses the tune that reaches it. Through the detune varactors, which share the
gate node and sit at vg - vdetc, vg still moves K: the divider's vg (0.11 V lower at fast, 0.10 V higher at
slow than the bias before it) took K from -0.0193 to -0.0275 at fast and from -0.0186 to -0.0153 at slow
(review finding R16-2, the coupling bench's load step alone). Second recorded attempt.

## Fixed capacitance sized on the reach
With the fixed tank MIM at 11.3, 10 and 8.5 um square, K read -0.0168, -0.0169 and -0.0267 at tt and -0.0303,
-0.0149 and -0.0157 at slow, and -0.0245 at fast with 10 um (coupling, design runs of 9da1c69 with CF alone
changed, schematic). A 100 um coupling MIM instead of 70 um gave -0.0231 at tt. K at 180 ns does not follow the
reach here: on the 0.40 V stair the reach was 45.3, 37.4 and 43.4 degrees at tt, slow and fast with 11.3 um,
43.3, 45.3 and 42.4 with 10 um, and 41.5, 43.9 and 36.3 with 8.5 um. The MIM is now 10 um, which meets the
steering row at every corner with 2.4 degrees to spare, but K stays out of its +-0.007. Third recorded attempt;
coupling_k stays pending with its best figure.

## The steer stair ended locked
On the old stair to 0.25 V of outer detune the array was still locked at the last level in eight of the nine
design runs above, so the reach printed was the stair's. The stair now runs to 0.40 V in nine levels a sign
and every run since has lost lock inside it.

## The shared gate bias crept
With the gates on 5 kohm and gear integration, one element still fell 0.165% between 1 and 3 us while the
gates followed vg within 0.2 mV (settle and a diagnostic deck saving every node, schematic). vg itself rose
5.1 mV over that time: 6 uA through 110 kohm gave it a time constant of about 2.7 us with the gate network on
it. vg now comes from a 10 kohm divider with 20 pF, which also took its noise at the gates from -117 to about
-128 dBc/Hz (gate_noise).

## The steer stair's second sign carried the first
The 0.40 V stair ran the minus sign straight after the plus sign, and the varactor gates kept part of the
0.45 V jump between them: inside the stair the minus levels read 0.4 to 2.3 degrees below the same levels run
from DC at tt (review finding R16-3). Each sign is now a run of its own from DC, and the first levels of the
two signs agree within 0.017 degrees at tt and 0.230 at slow (steer, design runs, schematic).

## Tune range short of 2.40 GHz at one crossing (open)
With the fixed tank MIM at 10 um, the tune range at ss, 1.62 V, -40 C with res and cap low stops at 2.4018 GHz
at vtune 0 V (tune at that crossing, review run of 056a88d and `make crossings` on e68eeb1, schematic), against
2.40 at most. The smaller MIM raised every tank, and at 1.62 V the divider puts vg at 1.05 V, so at ss and
-40 C the main varactor is not far enough into inversion at vtune 0 V (review finding R16-1). Some fixed
capacitance back or a higher vg at low supply would mend it, and both move the steering reach, so neither was
tried in this change; the sign-off corners hold (2.327, 2.272 and 2.386 GHz, CI run of 9eafb59).

## Steps unequal at 40 degrees with the gates settled (open)
With every stair level read at the varactor gates' steady state, the three steps at tt agree within 6 degrees
only up to a mean step of 35.07 degrees, although the smallest step reaches 43.1 (45.7, 40.8 and 36.3 degrees
at 0.17 V of outer detune, `steer` at commit c4a96d1, schematic). The sines of the steps are linear along the
chain, so both inner elements sit below the mean of the outer ones by an amount that grows as 1 - cos of the
step. Every link moves both of its tanks by such an even term, and the inner elements collect it from two
links and the end ones from one. Three attempts at that term are recorded (design runs of `steer` and
`lockrange` on copies of commit c4a96d1 with only the named parts changed, schematic):
- The 20 fF lead MIMs taken off the coupling halves read 34.65 degrees at tt, so the links' own lead is not
  the cause.
- A differential MIM across each link's middle nodes, 35 or 50 fF from each core, lags the link. It read
  36.07 and 40.59 degrees at tt, but it shunts the resistive coupling, and with 50 fF the array unlocked at
  0.17 V with a steering reach of 37.6 degrees.
- Lagging cross capacitors from p of each element to n of the next, with the tank trims cut so that every
  tank kept its capacitance, read 38.06, 40.26, 42.29 and 44.41 degrees at tt with 32, 50, 72 and 98 fF. With
  98 fF, a half run of wire on each end and ksplit = -0.13 the constant reach was 46.36, 49.66 and 44.94
  degrees at tt, slow and fast and the steering reach 43.93, 47.47 and 43.99. The locking range at slow then
  fell to 1.948% (2.692% without them), and so did every variant tried at slow: 98 fF with ksplit -0.05 or
  -0.13, with 54 fF lead MIMs, or 72 fF cross capacitors (1.900 to 1.948%). At ss, 1.62 V, 85 C with res and
  cap high a review run read 1.810%. The 98 fF cross capacitors lag each link by about 31 degrees at tt (1.5 mS
  against the halves' 2.5 mS), so only cos of that holds the array.
The cross capacitors would need stronger resistive links beside them to keep 2% at slow, and the halves are at
the generator's shortest length, so the shipped design keeps its resistive links and the row
constant_progression stays unmet with its best figure.
