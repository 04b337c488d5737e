# Ebesync

Ebesync is a 2.4 GHz array of four coupled differential LC VCOs on SKY130 for the transmit side of a
phased-array radio. Detuning the two outer elements in opposite directions steers a constant phase
progression across the four outputs while all four stay locked. Each element is a cross-coupled NMOS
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
| en | in | 0 or vdd | high enables the four tails |
| test_en | in | 0 or vdd | with en high, powers the detector ports for a reading (test mode) |
| ibias | in | 50 uA | into the bias master |
| vtune | in | 0 to 1.8 V | common tune |
| vdet1, vdet4 | in | 0 to vdd | zero detune at vdetc = vdd - 1.18 V |
| out1p to out4n | out | about 0.4 V peak a side | 100 fF load each |
| tp | out | 0 to vdd | test pin, 5 pF // 1 Mohm tester channel |
| clk, rst_n, start | in | 0 or vdd | tester, 50 MHz clock |
| sample, done | out | 0 or vdd | tester |

## Results

Every figure below comes from the schematic (no layout is drawn yet); the model is not built yet. Unless the
last column says otherwise, it was printed by the `.ci/run` of commit 3202ae4 on a clean clone (`signoff run`,
16 samples for `uniform`). `signoff/pending` lists what is not met, with its best figure.

| figure | limit | tt | slow | fast | bench, commit |
|---|---|---|---|---|---|
| steering reach, smallest adjacent step at the furthest locked level | at least 40 deg (not met) | 31.08 | 27.93 | 33.71 | `steer` in CI, 3202ae4 |
| amplitude spread of the four outputs at that level, (max - min) / mean | stated | 4.51% | 3.50% | 9.86% | `steer` in CI, 3202ae4 |
| largest zero-detune step, vtune 0, 0.9 and 1.8 V, both kicks | at most 1 deg (own) | 0.006 | 0.004 | 0.008 | `tune` in CI, 3202ae4 |
| locked frequency at vtune 0 V | at most 2.40 GHz | 2.276 | 2.222 | 2.326 | `tune` in CI, 3202ae4 |
| locked frequency at vtune 1.8 V | at least 2.48 GHz | 2.619 | 2.537 | 2.688 | `tune` in CI, 3202ae4 |
| locking range, largest symmetric free-running detune held locked | at least 2% (not met at tt, slow) | 1.996 | 1.856 | 2.428 | `lockrange` in CI, 3202ae4 |
| first unlocked stair level above it | within 5% above | 2.046 | 1.900 | 2.489 | `lockrange`, design runs of 2067966 |
| start-up to 90% amplitude, smallest amplitude, lock (worse seed case) | 50 ns, 0.6 V, 200 ns | | 6.7, 0.999, 60 | | `startup` in CI, 3202ae4 |
| spread of the three steps at 30 deg with no mismatch | at most 2 deg (own) | 1.213 | 1.258 | 0.406 | `uniform` in CI, 3202ae4 |
| spread of the three steps at 30 deg, worst of 16 mismatch samples | at most 6 deg | 4.215 | | | `uniform` in CI, 3202ae4 |
| mean step of the uniform run, 16 samples | 27 to 33 deg | 28.74 to 30.50 | | | `uniform` in CI, 3202ae4 |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| in an element through the en and test_en edges, lines at both ends | at most 1.98 V (own, not met at fast) | 1.828 | 1.937 | 2.017 | `stress` in CI, 3202ae4 |
| standby margin: four tails plus 1 mA, less the standby current | at least 0 mA (own) | 0.840 | 0.847 | 0.834 | `standby` in CI, 3202ae4 |
| current with ibias removed, en low or high | at most 10 uA (own) | 0.045 | 0.037 | 0.355 | `standby` in CI, 3202ae4 |
| supply power, locked and steered, test mode | at most 72 mW (tt) | 49.38 | | | `system` in CI, 3202ae4 |
| production test: worst \|read - transient\| over the pairs and both signs, for 20, 30 and 40 deg | at most 5 deg (not met at slow) | 1.58, 1.90, 1.90 | 21.1, 34.2, 42.6 | 1.98, 3.17, none | `prodtest` in CI, 3202ae4 |
| production test: worst \|step - target\| | at most 2 deg (not met) | 2.38, 2.66, 1.64 | 1.13, 0.90, 4.26 | 1.61, 3.21, none | `prodtest` in CI, 3202ae4 |

At fast the array cannot be steered to 40 degrees (its reach there is 34), so the production test at 40 degrees
has no figure at fast. The lead MIMs across the coupling halves (Changes to the plan, "A small lead on the
links") even the steps at 30 degrees at every corner but lower the step per volt of outer detune by about 5%,
which costs 1.7 degrees of steering reach at tt and moves the production test's steps at tt further below
their target: the read sequence gives steps about 1.3 degrees below those of the search trial at the same
detune. `make crossings` ran `tune`, `startup` and `steer` at the three crossings of supply and temperature
(schematic; `steer` at commit 2067966, `startup` at 60a38ab, where the same lead sat between the tanks, `tune`
at 15fc604 and 6f11605, whose zero-detune state the lead does not touch):

| crossing | f at vtune 0 V, 1.8 V (GHz) | zero-detune step (deg) | t90, amplitude, lock | steering reach (deg) | amplitude spread (%) |
|---|---|---|---|---|---|
| ff, 1.62 V, 85 C | 2.290, 2.603 | 0.004 | 6.8 ns, 0.969 V, 55 ns | 31.9 | 4.9 |
| ss, 1.62 V, -40 C, res and cap low | 2.310, 2.662 | 0.005 | 5.5 ns, 1.092 V, 60 ns | 38.5 | 6.5 |
| ff, 1.98 V, 85 C, res and cap high | 2.239, 2.580 | 0.003 | 6.6 ns, 0.930 V, 60 ns | 45.6 | 9.7 |

At the locking-range crossing (ss, 1.62 V, 85 C, res and cap high) the array held 2.150% with an unlocked state
at 2.200% (`lockrange` through `benches/crossings.toml`, 2067966). Over 64 mismatch samples at tt the worst
spread of the three steps at 30 degrees is 4.215 degrees, with a mean of 1.642 and a sigma of 0.850, and the
mean step runs from 28.52 to 31.28 degrees (`uniform` over 64 samples as `make mismatch` runs it, but eight at
a time, schematic, 3202ae4, about 7 minutes of wall time on 8 cores). The production-test rows are open at
slow, where the two-inverter ports do not limit at the followers' level (review finding N1). Review findings
V1 to V4, N1 to N4 and L1 to L3 are in the design review table, and those still open stand in the pending list.

The main command (`make bench BENCH=system CORNER=tt`) ends with a table like this one (schematic, the CI run
of 3202ae4; the outer detune of 0.07 V gives about 16 degrees a step on this core):

```
state    out1     out2     out3     out4     f (GHz)   locked
zero       0.00     0.01     0.01     0.01     2.6118     4/4
plus       0.00   -15.81   -31.16   -47.69     2.6156     4/4
minus      0.00    16.48    31.76    47.52     2.6154     4/4
phases in degrees against out1, over the last 50 ns of each state's reads

read  state  channel  tp (V)    detector (V)  error (%)
1     zero   PD12     0.14153   0.14155       0.0087
2     zero   PD23     0.14156   0.14157       0.0046
3     zero   PD34     0.14221   0.14221       0.0024
4     plus   PD12     0.11538   0.11538       0.0004
5     plus   PD23     0.11565   0.11565       0.0030
6     plus   PD34     0.11382   0.11382       0.0027
7     minus  PD12     0.16900   0.16900       0.0004
8     minus  PD23     0.16726   0.16726       0.0020
9     minus  PD34     0.16943   0.16944       0.0022

supply power 49.38 mW, from the first start to the end of the run
```

It took 335 CPU-seconds (5.6 minutes) on one core of the design machine (commit 6bcd712).

The array benches run with a 12 ps maximum time step. Halving it to 6 ps moved no step by more than 0.145
degrees and the frequency by 0.197% (`stepcheck` at tt, schematic, test off, at 0.1 V of outer detune, commit
7e1ee46). A 16 ps step moved them by 0.24 degrees and 0.35% against 8 ps, too much. Trapezoidal integration
reads an oscillator slightly slow, so the frequencies printed are about 0.2% below those of a fine step.

Outside test (en high, test_en low) the test switches, detector ports, mixers and mux draw 0.00006 uA at tt,
0.002 uA at fast and 0.00003 uA at slow, and 8.13, 14.76 and 2.71 mA in test, read 160 ns after test_en rises
(`port_off`, schematic, commit 6bcd712; 8.15, 14.76 and 2.89 mA at 15fc604). The fast corner's figure is above
the plan's 10 mA budget (pending row detector.current_ma). The ports power up within 1.98 V at tt and slow
through every en and test_en edge that `stress` runs; at fast the local supply itself rings to 2.00 V after each
en edge (pending row ratings; design failures, "Ports overstressed at the test_en edge"). An earlier check with
the first ports found that turning test on moved the steps at 70 mV of outer detune by at most 0.07 degrees (a
production-test trial with test off against `system` in test mode, tt, schematic); it has not been repeated on
the present ports.

## Simulation cost

The budget is 200 CPU-minutes and 30 minutes of wall time on 8 cores for the whole `.ci/run`. The CI run at
97b6b72 took 345.6 CPU-minutes and 2991 s, and a later one was stopped at its 7200 s limit; since then the
readout has 156 MOSFETs instead of 356 (ngspice's time per Newton iteration follows the device count), and the
sequencer's outputs are replayed from Icarus instead of co-simulated (an XSPICE bridge in the deck doubled the
array's time points). CPU time per run on the design machine, user plus system, from `/usr/bin/time` around
`signoff sim ... --schematic` with other runs sharing the cores, at commits 6bcd712 to 6f11605:

| bench | runs per CI | CPU per run (min) |
|---|---|---|
| `system`, 1.72 us in test mode | 3 | 5.6 at tt, slow and fast |
| `prodtest`, up to three 240 ns trials with test off, then the 1.72 us read sequence | 9 | 6.2 to 7.9; 0.8 at fast for 40 deg, where the first trial is not locked |
| `lockrange`, one element, then two stairs | 3 | 6.1 at tt |
| `steer`, 1.28 us with test off | 3 | 3.5 |
| `tune`, two runs of 420 ns | 3 | 2.5 |
| `uniform`, 16 mismatch samples at tt | 16 | 0.8 a sample |
| `uniform` with no mismatch (row even_steps) | 3 | 0.6 to 1.2, one or two trials |
| `startup` | 1 (slow) | 2.5 |
| `stress`, 420 ns of one element | 3 | 0.4 |
| `standby`, 64 us of the array at a 5 ns step | 3 | 0.2 |
| `seq` | 1 | under 0.1 |

Summed, that is about 128 CPU-minutes, and the longest run is under 8 minutes. The `.ci/run` of commit 3202ae4
on a clean clone, with an empty HOME, on this 8-core machine took 1081 s of wall time and 129.6 CPU-minutes
(user plus system of its children, as `times` printed them) and ended SIGNOFF OPEN: within the budget of 200
CPU-minutes and 30 minutes.

## Commands

| command | what it does |
|---|---|
| `make bench BENCH=system CORNER=tt` | the main job: the whole circuit at tt with the sequencer's outputs replayed from the RTL in Icarus, ending with a table of the four outputs' phases in each state, the common frequency, each mux read against its detector and the supply power |
| `make bench BENCH=steer CORNER=slow` | any other array bench at one corner; the figures are in `build/bench/BENCH/` |
| `make test` | unit tests, netlists and the sequencer from source, then `signoff run` on every configuration in `signoff/` |
| `make blocks CORNER=tt` | the block benches of the design review (element tuning, detector duty and law, the law with the inputs the array gives it, mux settling, sequencer drive, time-step check, the detector's current outside test) |
| `make crossings` | `tune`, `startup` and `steer` at ff, 1.62 V, 85 C, at ss, 1.62 V, -40 C with res and cap low, and at ff, 1.98 V, 85 C with res and cap high, then `lockrange` at ss, 1.62 V, 85 C with res and cap high (the corners are in `benches/crossings.toml`), two runs at a time |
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
| `ebesync/` | phase and lock measurement, and the search benches |
| `tests/` | unit tests of the measurement, and the sequencer's testbench |
| `doc/` | design review table and design failures |
