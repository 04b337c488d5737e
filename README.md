# Ebesync

Ebesync is a 2.4 GHz array of four coupled differential LC VCOs on SKY130 for the transmit side of a
phased-array radio. Detuning the two outer elements in opposite directions steers a phase progression
across the four outputs while all four stay locked. The three steps stay within 6 degrees of each other only
up to a mean step of about 35 degrees at tt and slow (40.2 at fast), short of the 40 degrees that the
progression is meant to hold, so beyond that the progression is not constant (see Results). Each element is a cross-coupled NMOS
pair with an NMOS tail, tuned by inversion-mode nfet_01v8 varactors, and carries a split detune varactor so
that the common-mode part of the outer detuning moves all four elements alike. A resistive res_high_po
network couples neighbours, a source follower drives each output, a quadrature passive-mixer detector reads
each adjacent pair, and a tree of nfet switches brings one detector at a time to the test pin under a
SystemVerilog test sequencer.

```
 vtune ─────┬──────────┬──────────┬──────────┐       common tune
 vdet1 ─────┼──┬───────┼──┬───────┼──┬───────┤       split detune on every element
 vdet4 ─────┼──┼──┬────┼──┼──┬────┼──┼──┬────┼──┐
         ┌──▼──▼──▼┐Rc┌─▼──▼──▼┐Rc┌─▼──▼──▼┐Rc┌─▼──▼──▼┐
 en    ─►│   E1    ├──┤   E2   ├──┤   E3   ├──┤   E4   │
 ibias ─►│  1 : 0  ├──┤(1+k)/2 ├──┤(1-k)/2 ├──┤  0 : 1 │
         └────┬────┘  └───┬────┘  └───┬────┘  └───┬────┘
            out1        out2        out3        out4        source followers, 100 fF each
          A ┤ B       A ┤ B       A ┤ B       A ┤ B         detector ports
              └─ PD12 ─┘  └─ PD23 ─┘  └─ PD34 ─┘
                   PD12, PD23, PD34 ─► 4:1 test mux ─► tp
 clk, rst_n, start ─► seq ─► sel[1:0], mux_en, sample, done
```

## Pins

| pin | direction | range | note |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| en | in | 0 or vdd | high enables the four tails. With vdd and ibias ramped up together from zero in 1 us at slow, en raised 6 us after the ramp meets row 4 (8.8 ns to 90%, 0.923 V, locked at 60 ns), and the bias is within 1% 1.9 us after the ramp. The ramp leaves the varactor gates 0.35 V above vg, so the carrier starts 6.7% low (2.270 GHz against the 2.434 of `startup`) and comes within 0.1% about 41 us after the supply is up, extrapolated from the gates' 8.5 us decay with en low. With en tied to vdd the array starts as the bias comes up, 0.7 us after the ramp, and is locked as it starts. It has then no start edge for row 4 to time, runs at 0.84 V and 2.193 GHz 2 us after the ramp, and its carrier settles as after an en edge (`powerup`, design run of 56dfef0, schematic) |
| test_en | in | 0 or vdd | with en high, powers the detector ports for a reading (test mode) |
| ibias | in | 50 uA | into the bias master |
| vtune | in | 0 to 1.8 V | common tune |
| vdet1, vdet4 | in | 0 to vdd | zero detune at vdetc = vdd - 1.18 V |
| out1p to out4n | out | 0.250 V peak a side at tt, 0.225 at slow, 0.269 at fast | 100 fF load each and the detector ports; band centre, zero detune (`steer`'s zero state, CI run of 71063a8, schematic) |
| tp | out | 0 to vdd | test pin, 5 pF // 1 Mohm tester channel |
| clk, rst_n, start | in | 0 or vdd | tester, 50 MHz clock |
| sample, done | out | 0 or vdd | tester |

## Results

Every array bench runs the array at the band centre. It first finds the common tune that puts one element
with the array's loads at 2.44 GHz (one or two runs of 120 ns), then starts the array from DC at that tune,
prints the tune and the frequency it ran at, and fails outside 2.44 GHz +- 0.3%. The tune is never moved
inside a run, because the varactor gates keep part of any move for about 6 us. With mismatch one element's
frequency sits up to 2% from the array's, so `uniform` also retunes on the array's own frequency between its
detune trials. `tune` alone sweeps 0 to 1.8 V. The tunes found were 0.405, 0.387 and 0.397 V at tt, slow
and fast, and at zero detune every array bench ran within 0.1% of 2.44 GHz. `steer` runs each sign of its
stair from DC, to 0.40 V of outer detune in nine levels of 200 ns. The varactor gates reach vg only through
0.54 Mohm and would keep part of every level for about 6 us, so the bench reads each level at the gates'
steady state. For each level's first 130 ns (and the start-up) ngspice's `alter` cuts the eight gate
resistors' bodies to 3 kohm, which brings the gates' mean to vg within about 43 ns, and the drawn resistors
then run for the last 70 ns, whose final 50 ns are read. A review deck that held the gates at their mean
through 3 kohm and 10 uH, which does not load the swing, read the steps at 0.17 V at tt within 0.46 degrees
of the bench.

Every figure below comes from the schematic (no layout is drawn yet); the model is not built yet. Unless the
last column says otherwise, it was printed by the `.ci/run` of commit 9eafb59 on a clean clone, and the
`.ci/run` of commit 71063a8 printed the same figures for every row whose bench did not change. The commits
after it change only documents, the pending reasons, the crossings' configuration and the form of `steer`'s
post, whose printed figures were checked unchanged on two design runs. `signoff/pending` lists what is not
met, with its best figure.

| figure | limit | tt | slow | fast | bench, commit |
|---|---|---|---|---|---|
| steering reach, smallest adjacent step at the furthest locked level (the three steps there are not equal: 79.3, 51.7 and 43.1 deg at tt, 78.3, 55.5 and 45.5 at slow, 74.8, 57.8 and 42.4 at fast) | at least 40 deg | 43.14 | 45.46 | 42.43 | `steer`, CI 71063a8 |
| constant-progression reach, largest mean step up to which the three steps agree within 6 deg, all locked, gates at their steady state, worse sign | at least 40 deg (own, not met at tt, slow) | 35.07 | 35.83 | 40.21 | `steer`, CI 71063a8 |
| amplitude spread of the four outputs at the furthest locked level, (max - min) / mean | stated | 28.8% | 22.0% | 36.9% | `steer`, CI 71063a8 |
| amplitude spread at the locked level nearest 40 deg (its mean step) | within about 10% (plan) | 6.8% (40.9) | 5.4% (42.9) | 7.4% (39.0) | `steer`, CI 71063a8 |
| largest difference of the two signs' first levels from mirrored | stated | 0.023 | 0.218 | 0.089 | `steer`, CI 71063a8 |
| largest zero-detune step, vtune 0, 0.9 and 1.8 V, both kicks | at most 1 deg (own) | 0.005 | 0.004 | 0.007 | `tune`, CI 9eafb59 |
| locked frequency at vtune 0 V | at most 2.40 GHz | 2.327 | 2.272 | 2.386 | `tune`, CI 9eafb59 |
| locked frequency at vtune 1.8 V | at least 2.48 GHz | 2.696 | 2.611 | 2.778 | `tune`, CI 9eafb59 |
| locking range, largest symmetric free-running detune held locked | at least 2% | 3.178 | 2.692 | 2.942 | `lockrange`, CI 9eafb59 |
| first unlocked stair level above it | within 5% above | 3.257 | 2.760 | 3.015 | `lockrange`, CI 9eafb59 |
| start-up to 90% amplitude, smallest amplitude, lock (worse seed case) | 50 ns, 0.6 V, 200 ns | | 7.1, 0.936, 60 | | `startup`, CI 9eafb59 |
| spread of the three steps at 30 deg with no mismatch | at most 2 deg (own, not met at tt, slow) | 3.273 | 3.535 | 1.691 | `uniform`, CI 9eafb59 |
| spread of the three steps at 30 deg, worst of 16 mismatch samples | at most 6 deg | 4.582 | | | `uniform` in CI, 9eafb59 |
| mean step of the uniform run, 16 samples | 27 to 33 deg | 28.81 to 30.37 | | | `uniform` in CI, 9eafb59 |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| in an element through the en and test_en edges, lines at both ends | at most 1.98 V (own, not met at fast) | 1.832 | 1.724 | 2.018 | `stress`, CI 9eafb59 |
| standby margin: four tails plus 1 mA, less the standby current | at least 0 mA (own) | 0.804 | 0.817 | 0.790 | `standby`, CI 9eafb59 |
| current with ibias removed, en low or high | at most 10 uA (own) | 0.009 | 0.014 | 0.347 | `standby`, CI 9eafb59 |
| supply power, locked and steered, test mode | at most 72 mW (tt) | 49.23 | | | `system`, CI 9eafb59 |
| production test: worst \|read - transient\| over the pairs and both signs, for 20, 30 and 40 deg | at most 5 deg (not met at slow, fast 40) | 1.04, 1.01, 0.55 | 22.5, 36.5, 47.7 | 2.00, 3.54, 6.39 | `prodtest`, CI 9eafb59 |
| production test: worst \|step - target\| | at most 2 deg (not met) | 2.61, 3.22, 6.53 | 1.07, 2.51, 6.26 | 1.87, 2.85, 5.56 | `prodtest`, CI 9eafb59 |
| K at the band centre, df/f per dA/A with the tail held, within 180 ns of enable | within +-0.007 (own, not met) | -0.0177 | -0.0133 | -0.0270 | `coupling`, CI 9eafb59 |
| pushing, df/f per dI/I of one element on 5% more bias | 0.005 (review budget, not met) | -0.0122 | -0.0152 | -0.0132 | `coupling`, CI 9eafb59 |
| gate-bias phase-noise term of the array at 1 MHz | at most -124 dBc/Hz (own) | -125.07 | -125.02 | -126.43 | `gate_noise`, design runs of 056a88d |

The fixed tank MIM is sized so that 2.44 GHz falls where the steering reach is best over the three corners,
and with it the steering row and the locking range are met at every corner. The progression is not constant
at 40 degrees, though. With the gates at their steady state the sines of the three steps are linear along the
chain, because both inner elements fall behind the outer ones by an even term of each link that they collect
twice, and the three steps agree within 6 degrees only up to 35.07 degrees at tt and 35.83 at slow (row
constant_progression, pending). Lagging cross capacitors on the links mended the steps at every corner but
took the locking range at slow below 2% (design failures, "Steps unequal at 40 degrees with the gates
settled"), so the links stay resistive. The links' amplitude term is not out: K
read within 180 ns of enable is -0.013 to -0.027, mostly the varactor gates' rectified offset behind their
0.54 Mohm, so the steps still grade along the chain and the steps at 30 degrees spread by 3.3 to 3.5 degrees
at tt and slow. The production test at 40 degrees has a figure at every corner. `make crossings` was run on
e68eeb1 (below); there the steering reach is 39.74 degrees at ff, 1.98 V, 85 C (39.98 with each sign from
DC), and the tune range stops at
2.402 GHz at ss, 1.62 V, -40 C with res and cap low.

### The coupling

`coupling` measures the links at the band centre at every corner. lambda (York's in-phase coupling) comes from
two elements on one link at three differential detunes, sin x = dw / (2 lambda). K and the loaded Q come from
one element with a 12 kohm load across its tank, the tail held, and kappa/lambda = 2 Q K. The York solve of
the four-element chain (`ebesync/york.py`) then predicts the reach, the locking range and the spread at 30
degrees (schematic, CI run of 9eafb59):

| | tt | slow | fast |
|---|---|---|---|
| lambda, % of the carrier | 3.335 | 2.831 | 3.904 |
| K | -0.0177 | -0.0133 | -0.0270 |
| loaded Q | 7.26 | 8.79 | 7.47 |
| Phi = atan(kappa / lambda), deg | -14.4 | -13.1 | -22.0 |
| York reach, deg (measured by `steer`) | 52.4 (43.3) | 54.1 (45.8) | 41.8 (42.4) |
| York locking range, % (`lockrange`) | 3.39 (3.18) | 2.86 (2.69) | 4.17 (2.94) |
| York spread at 30 deg, deg (`uniform`, no mismatch) | 2.91 (3.27) | 2.78 (3.54) | 3.75 (1.69) |
| even term of a pair stepped to about 60 deg, % of the carrier | +1.51 | +0.94 | +0.97 |

K read within 180 ns is not the steady state: with the gate resistors cut to 5 kohm, K fell to -0.0024 at
tt, so most of it is the gates' rectified offset, which returns over about 6 us (design failures). The pair
stepped to about 60 degrees still reads an even term of the opposite sign to 2 Q K lambda, so with 2 Q K the
York chain grades the steps the wrong way along the chain, and K alone does not set the coupling phase
(pending row coupling_k).

### Integration

The array benches integrate trapezoidally at ngspice's default tolerances with a 12 ps maximum step. The
varactor gate nodes reach their bias only through 0.54 Mohm, and that integration does not hold their
charge. The block bench `settle` runs one element at the band centre for 3 us in several settings and prints
the drift between 1 and 3 us, the gates' mean against vg, and what halving the step does (schematic, design
runs of commit 056a88d):

| setting | tt | slow | fast |
|---|---|---|---|
| benches' own (trapezoidal, default reltol): halving the 12 ps step moves the frequency by | 1.12% | 2.17% | 1.30% |
| gear, reltol 1e-4: halving moves it by | 0.36% | 0.03% | 0.31% |
| trapezoidal, reltol 3e-5: halving moves it by | 0.033% | 0.116% | 0.191% |
| trapezoidal, reltol 3e-5, 12 ps: drift from 1 to 3 us | -0.113% | -0.119% | -0.095% |
| the same: gate mean against vg at 1 and 3 us | -7.9, -3.9 mV | -8.7, -5.1 mV | -5.8, -1.4 mV |

Only tt converges within 0.1%, and there the element's own settling misses G1's 0.05% and 5 mV: the gate
node is displaced about 9 mV as the swing builds and returns over about 6 us. A shorter gate time constant
would put the gate resistors' noise above its share (next section), so the resistors stay and the rows
settle and integration stay pending. Trapezoidal at reltol 3e-5 costs `steer` 3.4 times the CPU, beyond
CI's budget, so the benches keep the default. Before the divider fed vg, the shared bias itself also crept
5 mV between 1 and 3 us.

### Gate-bias noise

The varactor gates hang on the shared node vg through RGP and RGN, behind the coupling MIMs, so noise on
the gates' common mode frequency-modulates every element. The block bench `gate_noise` gives this term at a
1 MHz offset as narrow-band FM, L = S Kv^2 / (2 fm^2). The density S comes from `.noise` of the whole array
at its DC operating point (en held high, band-centre tune), read at element 1's gate common mode and split
by device into the element's own RGP and RGN and everything in the bias cell. The own resistors are
independent between the elements, so the array carries a quarter of their term, while the bias cell's is
common to all four. We simulate the whole array because vg is loaded by all eight gate resistors, and one
element alone reads the shared term 3.5 dB high at tt. Kv is the frequency change of one element for a
20 mV source in series with its vg pin, over the last 60 ns of two 150 ns runs at reltol 3e-5 (at the
array benches' reltol the gate node's charge error made Kv 6% high at fast).

| figure (schematic, design runs of `gate_noise` with vg from the divider, before its commit) | tt | slow | fast |
|---|---|---|---|
| Kv of the gate common mode (MHz/V) | -678.9 | -773.0 | -502.3 |
| own RGP and RGN at the gate common mode (nV/rtHz) | 1.744 | 1.371 | 2.191 |
| bias cell at the gate common mode (nV/rtHz) | 0.768 | 0.765 | 0.776 |
| vg itself (nV/rtHz) | 8.09 | 6.66 | 9.34 |
| own term of one element (dBc/Hz) | -121.54 | -122.51 | -122.18 |
| shared term (dBc/Hz) | -128.67 | -127.58 | -131.20 |
| gate-bias term of the array, at most -124 dBc/Hz | -125.07 | -125.02 | -126.43 |

With vg from a small mirror device through 110 kohm (the design before the divider) the shared term was
-117.2 to -117.8 dBc/Hz and set the figure at every corner: vg carried 91 to 103 nV/rtHz, mostly MVG's
channel and flicker noise and the tail rail's, amplified by MVG's gm times its load (review finding V2). The
divider's 10 kohm leaves the elements' own gate resistors to set the figure, and the largest source left in
the bias cell reaches the gates by another path than vg. The bench costs about 0.75 CPU-minutes a corner.

The main command (`make bench BENCH=system CORNER=tt`) ends with a table like this one (schematic, the
CI run of 9eafb59; the outer detune of 0.07 V gives about 15 degrees a step on this core):

```
state    out1     out2     out3     out4     f (GHz)   locked
zero       0.00     0.00     0.00     0.00     2.4371     4/4
plus       0.00   -15.00   -29.45   -44.22     2.4361     4/4
minus      0.00    14.71    29.07    44.00     2.4357     4/4
phases in degrees against out1, over the last 50 ns of each state's reads

read  state  channel  tp (V)    detector (V)  error (%)
1     zero   PD12     0.14792   0.14795       0.0178
2     zero   PD23     0.14797   0.14799       0.0086
3     zero   PD34     0.14861   0.14864       0.0213
4     plus   PD12     0.12279   0.12280       0.0102
5     plus   PD23     0.12343   0.12337       0.0438
6     plus   PD34     0.12311   0.12309       0.0203
7     minus  PD12     0.17271   0.17268       0.0217
8     minus  PD23     0.17243   0.17240       0.0179
9     minus  PD34     0.17485   0.17490       0.0280

supply power 49.23 mW, from the first start to the end of the run
```

Before the band centre, at vtune 0.9 V, `make crossings` ran `tune`, `startup` and `steer` at the three crossings of supply and temperature
(schematic; `steer` at commit 2067966, `startup` at 60a38ab, where the same lead sat between the tanks, `tune`
at 15fc604 and 6f11605, whose zero-detune state the lead does not touch):

| crossing | f at vtune 0 V, 1.8 V (GHz) | zero-detune step (deg) | t90, amplitude, lock | steering reach (deg) | amplitude spread (%) |
|---|---|---|---|---|---|
| ff, 1.62 V, 85 C | 2.290, 2.603 | 0.004 | 6.8 ns, 0.969 V, 55 ns | 31.9 | 4.9 |
| ss, 1.62 V, -40 C, res and cap low | 2.310, 2.662 | 0.005 | 5.5 ns, 1.092 V, 60 ns | 38.5 | 6.5 |
| ff, 1.98 V, 85 C, res and cap high | 2.239, 2.580 | 0.003 | 6.6 ns, 0.930 V, 60 ns | 45.6 | 9.7 |

At the locking-range crossing (ss, 1.62 V, 85 C, res and cap high) the array held 2.150% with an unlocked state
at 2.200% (`lockrange` through `benches/crossings.toml`, 2067966). Over 64 mismatch samples at tt and 0.9 V the worst
spread of the three steps at 30 degrees is 4.215 degrees, with a mean of 1.642 and a sigma of 0.850, and the
mean step runs from 28.52 to 31.28 degrees (`uniform` over 64 samples as `make mismatch` runs it, but eight at
a time, schematic, 3202ae4, about 7 minutes of wall time on 8 cores).

Outside test (en high, test_en low) the test switches, detector ports, mixers and mux draw 0.00006 uA at tt,
0.002 uA at fast and 0.00003 uA at slow, and 8.13, 14.76 and 2.71 mA in test, read 160 ns after test_en rises
(`port_off`, schematic, commit 6bcd712; 8.15, 14.76 and 2.89 mA at 15fc604). The fast corner's figure is above
the plan's 10 mA budget (pending row detector.current_ma). The ports power up within 1.98 V at tt and slow
through every en and test_en edge that `stress` runs; at fast the local supply itself rings to 2.00 V after each
en edge (pending row ratings; design failures, "Ports overstressed at the test_en edge"). An earlier check with
the first ports found that turning test on moved the steps at 70 mV of outer detune by at most 0.07 degrees (a
production-test trial with test off against `system` in test mode, tt, schematic); it has not been repeated on
the present ports.

### Crossings at the band centre

`make crossings` was run once on the design of commit e68eeb1, with `coupling` added to its first line
(design run, schematic). Its `steer` runs, and the band-edge runs below, still ran both signs of the stair in
one run, before each sign got a run of its own from DC (review finding R16-3). Each bench found its own band-centre tune first: 0.471 V at ff, 1.62 V, 85 C,
0.124 V at ss, 1.62 V, -40 C and 0.686 V at ff, 1.98 V, 85 C. The limits are the sign-off rows' (tune
covering 2.40 to 2.48 GHz locked, t90 50 ns, amplitude 0.6 V, lock 200 ns, steering at least 40 deg, K
within +-0.007). Pushing is df/f per dI/I of one element on 5% more bias current.

| crossing | f at vtune 0 V, 1.8 V (GHz), locked | t90, amplitude, lock | steering reach (deg) | amplitude spread, furthest level and near 40 deg (%) | K | lambda (%) | Phi (deg) | pushing |
|---|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 85 C | 2.287, 2.629, 4/4 | 8.75 ns, 0.891 V, 60 ns | 44.93 | 33.6, 6.2 at 36.8 deg | -0.00873 (not met) | 3.439 | -7.48 | -0.0135 |
| ss, 1.62 V, -40 C, res and cap low | 2.402 (not met), 2.775, 4/4 | 7.50 ns, 1.035 V, 60 ns | 41.32 | 35.8, 9.0 at 42.2 deg | -0.01762 (not met) | 4.024 | -14.49 | -0.0036 |
| ff, 1.98 V, 85 C, res and cap high | 2.259, 2.615, 4/4 | 8.39 ns, 0.867 V, 60 ns (bench failed) | 39.74 (not met) | 7.5, 7.5 at 44.2 deg | -0.00139 | 2.861 | -1.29 | -0.0165 |

The largest zero-detune step at both tune ends was 0.003, 0.004 and 0.006 deg, and the loaded Q 7.52, 7.33
and 8.07. At the locking-range crossing (ss, 1.62 V, 85 C, res and cap high) `lockrange` held 2.369% with its
first unlocked state at 2.428%, 2.5% above, so that crossing meets at least 2% with an unlocked state within
5% (tune 0.530 V, array at 2.4406 GHz).

Three figures miss. At ss, -40 C with res and cap low the locked frequency at vtune 0 V is 2.402 GHz, so the
tune range does not reach 2.40 GHz there. K misses at the two crossings other than ff, 1.98 V. The steering
reach at ff, 1.98 V is 39.74 deg, and 39.98 deg with each sign of the stair run from DC (design run of
commit 39a2b6b, schematic). The `startup` run at ff, 1.98 V printed the figures above but then failed,
because the array ran at 2.4308 GHz, 0.38% below the carrier and outside the +-0.3% window, although the tune
search had put one element at 2.4400 GHz (`steer` at the same crossing ran at 2.4364 GHz at zero detune).
Because that line failed, make stopped before `lockrange`, and its line of the Makefile was then run by hand.
The pushing at the two ff crossings is about three times the design review's 0.005 (pending row
vco_tune.dfdi). As at the sign-off corners, the wide pair's even term gives Phi of the opposite sign (+13.8,
+25.7 and +11.4 deg) to the 2 Q K figures in the table.

### Steering at the band edges

`steer` was run once at tt with the band search aimed at each band edge (`EBESYNC_CARRIER_GHZ=2.40` and
`2.48`, design runs of commit e68eeb1, schematic). The amplitude spread is read at the locked level whose mean
step is nearest 40 degrees.

| carrier (GHz) | tune (V) | array at zero detune (GHz) | reach (deg) | steps at the last locked level, plus and minus side (deg) | amplitude spread near 40 deg (%) |
|---|---|---|---|---|---|
| 2.40 | 0.326 | 2.3994 | 43.06 | -88.5, -50.4, -43.1 and 43.3, 50.7, 87.2 | 5.1 at 37.1 deg |
| 2.48 | 0.478 | 2.4777 | 43.74 | -88.5, -50.6, -43.7 and 43.8, 50.4, 86.0 | 5.3 at 39.0 deg |

Both edges reach more than 40 degrees. At the furthest locked level the amplitudes spread by 35.6 and 32.7%,
and the array runs about 2% below its zero-detune frequency (2.349 and 2.429 GHz). The bench checks the
frequency at zero detune only.

### Mismatch over 64 samples

`uniform` was run at tt over 64 mismatch samples as `make mismatch` runs it, two at a time (design run of
commit e68eeb1, schematic). The worst spread of the three steps at 30 degrees is 5.773 degrees (sample 31),
with a mean of 3.240 and a sigma of 0.803, so all 64 samples met the 6-degree row, but with little margin.
Every sample measured. The mean step ran from 28.51 to 30.38 degrees, and every sample's array ran within
-0.20 to +0.12% of 2.44 GHz. The run's sample with no mismatch read a spread of 3.273 degrees against the
own 2-degree row even_steps, so `signoff sim` exited with status 1.

These runs took 43.4 CPU-minutes for the crossings (37.1 for the first line, 6.4 for `lockrange`), 4.7 and
5.5 for the two band edges and 103.1 for the mismatch run (user plus system from `/usr/bin/time`, with other
work sharing the cores).

## Simulation cost

The budget is 220 CPU-minutes and 30 minutes of wall time on 8 cores for the whole `.ci/run`. ngspice's time
per Newton iteration follows the device count, so the readout is kept lean (156 MOSFETs) and the sequencer's
outputs are replayed from Icarus rather than co-simulated. CPU time per run on the design machine, user plus
system, from `/usr/bin/time` around `signoff sim ... --schematic` at tt with other runs sharing the cores, at
commits a38d624 to 514d5c0 (every array bench includes its tune search of one or two element runs, about
0.2 CPU-minutes each):

| bench | runs per CI | CPU per run (min) |
|---|---|---|
| `system`, 1.72 us in test mode | 3 | 4.7 |
| `prodtest`, one to three 240 ns trials with test off, then the 1.72 us read sequence | 9 | 6.0 at 30 deg |
| `lockrange`, one element, then two stairs | 3 | 5.7 |
| `steer`, two runs of 2.05 us with test off, one a sign, side by side | 3 | 30.8 at tt for both runs and the tune search (design run of c4a96d1 with nine other runs sharing the cores) |
| `coupling`, six runs of one, two or four elements | 3 | 2.76 to 3.02 (printed by the bench, CI 9eafb59) |
| `tune`, two runs of 420 ns (no tune search) | 3 | 2.5 (commit 6f11605) |
| `uniform`, 16 mismatch samples at tt, one or two array trials each | 16 | 1.9 a sample, eight at a time |
| `uniform` with no mismatch (row even_steps) | 3 | 1.5 |
| `startup` | 1 (slow) | 2.2 |
| `stress`, 460 ns of one element | 3 | 0.6 |
| `standby`, 64 us of the array at a 5 ns step | 3 | 0.45 |
| `seq` | 1 | under 0.1 |

The `.ci/run` of commit 71063a8 on a clean clone, with an empty HOME, on this 8-core machine took 3661 s of
wall time and 470.1 CPU-minutes (user plus system of its children, as `times` printed them) and ended SIGNOFF
OPEN with exit status 0. The `.ci/run` of commit 1ac8671, on a clean clone beside the shared documents, took
3904 s and 499.9 CPU-minutes (user plus system from `time`), and that of 1d23d1d took 3999 s and 514.7
CPU-minutes. Both also ended SIGNOFF OPEN with exit status 0.
Both are over the budget of 220 CPU-minutes and 30 minutes (pending row ci_budget).
`steer` now simulates 4.1 us a corner instead of 2.0, but every other bench also ran slower than in the
`.ci/run` of 9eafb59 (1225 s and 156.2 CPU-minutes), the `uniform` samples 4 to 10 minutes each, and the two
causes were not separated.

## Commands

| command | what it does |
|---|---|
| `make bench BENCH=system CORNER=tt` | the main job: the whole circuit at tt with the sequencer's outputs replayed from the RTL in Icarus, ending with a table of the four outputs' phases in each state, the common frequency, each mux read against its detector and the supply power |
| `make bench BENCH=steer CORNER=slow` | any other array bench at one corner; the figures are in `build/bench/BENCH/` |
| `make test` | unit tests, netlists and the sequencer from source, then `signoff run` on every configuration in `signoff/` |
| `make blocks CORNER=tt` | the block benches of the design review (element tuning, detector duty and law, the law with the inputs the array gives it, mux settling, sequencer drive, time-step check, the detector's current outside test, `settle`: one element at the band centre for 3 us in six integration settings, and `gate_noise`: the gate bias's phase-noise term at 1 MHz) |
| `make crossings` | `tune`, `startup`, `steer` and `coupling` at ff, 1.62 V, 85 C, at ss, 1.62 V, -40 C with res and cap low, and at ff, 1.98 V, 85 C with res and cap high, then `lockrange` at ss, 1.62 V, 85 C with res and cap high (the corners are in `benches/crossings.toml`), two runs at a time |
| `make powerup` | the supply and ibias ramped up from zero over 1 us at slow, en raised 6 us later and then en tied to the supply: the start-up figures from the en edge, the bias's and the varactor gates' settling and the carrier's, 44.2 CPU-minutes in its design run of 56dfef0 (not in CI) |
| `make mismatch` | `uniform` at tt over 64 mismatch samples, two at a time, then the worst spread and its sigma |

## Required tools

The sign-off command `signoff` is required, with ngspice 45 (with d_cosim), xschem, Icarus Verilog, the
sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists
what is not met or not built yet, each with its reason.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells, each drawn by hand: vco_core, vco_buf, bias, test_switch, pd_port_a, pd_port_b, pd_mix and tmux |
| `spice/` | the inductor model, the element and the top level, and the sequencer's co-simulation wrapper (used by the block bench `seq_drive`) |
| `rtl/` | the test sequencer |
| `benches/` | the array benches, the block benches and their sources, and the sequencer replay that `make` writes to `build/seq_replay.inc` |
| `ebesync/` | phase and lock measurement, the band-centre tune search, the search benches, the coupling bench, `settle`, `gate_noise`, and the York solve of the chain |
| `tests/` | unit tests of the measurement, and the sequencer's testbench |
| `doc/` | design review table and design failures |
