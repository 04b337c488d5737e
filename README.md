# Ebesync

Ebesync is a 2.4 GHz array of four coupled differential LC VCOs on SKY130 for the transmit side of a
phased-array radio. Detuning the two outer elements in opposite directions steers a constant phase
progression across the four outputs while all four stay locked. Each element is a cross-coupled NMOS
pair with an NMOS tail, tuned by inversion-mode nfet_01v8 varactors, and carries a split detune varactor so
that the common-mode part of the outer detuning moves all four elements alike. A resistive res_high_po
network couples neighbours, a source follower drives each output, a quadrature passive-mixer detector reads
each adjacent pair, and a transmission-gate mux brings one detector at a time to the test pin under a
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

Every figure below comes from the schematic (no layout is drawn yet) in the CI run at commit 97b6b72
(`.ci/run` on a clean clone, `signoff run`), on the bench named, at the corner given; the model is not built
yet. `signoff/pending` lists what is not met.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| steering reach, smallest adjacent step at the furthest locked level | at least 40 deg | 45.3 | 43.8 | 42.4 | `steer` |
| spread of the three steps at 30 deg, worst of 16 mismatch samples | at most 6 deg | 5.77 | | | `uniform` |
| mean step of the uniform run, 16 samples | 27 to 33 deg | 28.5 to 30.5 | | | `uniform` |
| locked frequency at vtune 0 V | at most 2.40 GHz | 2.309 | 2.255 | 2.358 | `tune` |
| locked frequency at vtune 1.8 V | at least 2.48 GHz | 2.642 | 2.542 | 2.705 | `tune` |
| start-up to 90% amplitude, worst element and seed case | at most 50 ns | | 7.4 | | `startup` |
| final differential amplitude, smallest element | at least 0.6 V | | 0.790 | | `startup` |
| enable to lock, worse of independent and inverted seeds | at most 200 ns | | 105 | | `startup` |
| bias rail step at enable | at most 0.35% (plan) | | 0.165 | | `startup` |
| locking range, largest symmetric free-running detune held locked | at least 2% | 2.15 | 2.63 | 2.05 | `lockrange` |
| first unlocked stair level above it | within 5% above | 2.20 | 2.69 | 2.10 | `lockrange` |
| production-test read error, worst of the 20, 30 and 40 deg targets | at most 5 deg (not met) | 9.83 | 9.47 | 8.48 | `prodtest` |
| the same at the 30 deg target | at most 5 deg (not met) | 8.04 | 7.46 | 6.67 | `prodtest` |
| production-test steps against their target, worst of the three targets | at most 2 deg (not met) | 3.72 | 7.62 | 3.36 | `prodtest` |
| the same at the 30 deg target | at most 2 deg (not met) | 2.27 | 7.56 | 2.55 | `prodtest` |
| supply power, locked and steered | at most 72 mW (tt) | 56.6 | 42.3 | 74.4 | `system` |
| outputs locked with the sequencer completing (function) | 4 | 4 | 4 | 4 | `system` |
| sequencer testbench failures, checks, unknowns after reset | 0, at least 1, 0 | 0, 693, 0 | | | `seq` |

In the system run at tt the outputs steered to -28.7, -32.3 and -28.3 degrees at +0.07 V of outer detune and
to the mirror image at -0.07 V, at 2.408 GHz, with every read of the sequencer within 0.019% of its detector.
In the production test at tt the detector read the 30 degree steps as 24.7, 28.9 and 26.0 degrees one way and
20.2, 25.2 and 22.5 the other; the causes found so far are in `doc/failures.md`. At slow the middle step runs
about 7 degrees above the outer two (review finding C1), so the production-test steps miss their target there.

The array benches run with a 12 ps maximum time step. Halving it to 6 ps moved no step by more than 0.145
degrees and the frequency by 0.197% (`stepcheck` at tt, schematic, test off, at 0.1 V of outer detune: steps
-34.2, -38.0 and -35.2 degrees at 2.406 GHz). A 16 ps step moved them by 0.24 degrees and 0.35% against 8 ps,
too much. Note that trapezoidal integration reads an oscillator slightly slow, so the frequencies printed are
about 0.2% below those of a fine step.

Outside test (en high, test_en low) the four test switches, eight detector ports, four mixers and the mux draw
0.0015 uA at tt, 0.26 uA at fast and 0.00005 uA at slow, and 11.7, 19.3 and 7.7 mA in test (`port_off`,
schematic, with follower-like drive). Turning test on moved the steps at 70 mV of outer detune by at most 0.07
degrees (a production-test trial with test off against `system` in test mode, tt, schematic).

## Simulation cost

The CI run at 97b6b72 on a clean clone (`.ci/run`, 8 cores, signoff's default parallel runs) took 2991 s of
wall time and 345.6 CPU-minutes of user time and 2.2 of system time (the job's children, as the shell's
`times` at the end of `.ci/run` gives them). Its run folders give each run's wall time, which with at most
eight runs on eight cores is close to its CPU time. The budget is 200 CPU-minutes and 30 minutes of wall time.

Since that run, every bench that does not read the detectors runs with test off, so the eight ports' limiters
no longer toggle, and the maximum time step is 12 ps instead of 8. The CPU times below (user plus system,
`/usr/bin/time` around `signoff sim`, tt, schematic) were measured on a design machine shared with other
simulations, where the same decks before these changes ran 2.3 (`tune`) and 2.5 (`steer`) times slower than
in CI.

| bench | runs per CI | CI at 97b6b72, per run | before, design machine | after, design machine |
|---|---|---|---|---|
| `prodtest` | 9 (three targets at each corner) | 17 to 26 min | | trial 4 min; read sequence over 50 min (timed out) |
| `system`, 1.72 us in test mode | 3 | 16.2, 13.2, 20.1 min | | 53.7 min |
| `lockrange`, two stairs of up to 1.1 us | 3 | 16 min | | not run |
| `startup` | 1 (slow) | 6.7 min | | not measured |
| `steer`, 900 ns, then 1.1 us | 3 | 6 min | 15.3 min | 15.4 min |
| `tune`, 320 ns | 3 | 2.3 min | 5.2 min | 4.4 min |
| `uniform` | 16 mismatch samples at tt | about 2 min | | not measured |

With test off and the 12 ps step, `tune` costs 16% less and `steer` 18% less per simulated nanosecond (its
stair is 22% longer, because each level now settles for 40 ns before its window). These benches were about
110 of the 345.6 CPU-minutes, so they save about 15 to 20. The test-mode runs (`system` and the production test's
read sequences) were about 240 of them, and test off does not reach them: the ports' edges, not the maximum
step, set their time step (227 thousand points in 1.72 us, 7.6 ps on average). Scaled by 2.4 from the design
machine to CI, `system` at tt would take about 22 minutes, so the whole CI run is estimated at 330 to 380
CPU-minutes, well above the 200 budget. The next saving has to come from the test-mode runs, for example by
leaving the two spare ports (element 1's A port and element 4's B port) unpowered in test, which removes a
quarter of the limiter edges; their load on the followers is then that of a port outside test, which moved
the steps by at most 0.07 degrees.

## Commands

| command | what it does |
|---|---|
| `make bench BENCH=system CORNER=tt` | the main job: the whole circuit at tt with the sequencer, ending with a table of the four outputs' phases in each state, the common frequency, each mux read against its detector and the supply power |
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
| `xschem/` | leaf cells (vco_core, vco_buf, bias, pd_port_a, pd_port_b, pd_mix, tmux), and the scripts that write the generated ones |
| `spice/` | the inductor model, the element and the top level, and the sequencer's co-simulation wrapper |
| `rtl/` | the test sequencer |
| `benches/` | the array benches, the block benches and their sources |
| `ebesync/` | phase and lock measurement, and the search benches |
| `tests/` | unit tests of the measurement, and the sequencer's testbench |
| `doc/` | design review table and design failures |
