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

Halving the maximum time step from 8 to 4 ps moved no step by more than 0.06 degrees and the frequency by
0.088% (`stepcheck` at tt, schematic, a design run at commit a1593b5, at 0.1 V of outer detune: steps -34.4,
-38.1 and -35.2 degrees; the first check, before the steering change, gave 0.07 degrees and 0.11%).

## Simulation cost

The CI run at 97b6b72 on a clean clone (`.ci/run`, 8 cores, signoff's default parallel runs) took 2991 s of
wall time, nearly all of it (2989 s) in the specification check, and 345.6 CPU-minutes of user time and 2.2
of system time (the job's children, as the shell's `times` at the end of `.ci/run` gives them). That is above
the plan's 240 CPU-minutes; the nine production-test runs take more than half of it. signoff's report carries no CPU time per run, so the table gives each run's wall
time from its run folder; with at most eight runs at once on eight cores this is close to its CPU time.

| bench | runs | wall time per run in CI |
|---|---|---|
| `prodtest` | three targets at each corner | 17 to 26 min |
| `system`, 1.72 us | tt, slow, fast | 16.2, 13.2, 20.1 min |
| `lockrange`, two stairs of up to 1.1 us | each corner | 16 min |
| `startup` | slow | 6.7 min |
| `steer`, 900 ns | each corner | 6 min |
| `tune`, 320 ns | each corner | 2.3 min |
| `uniform` | 16 mismatch samples at tt | about 2 min |

## Commands

| command | what it does |
|---|---|
| `make bench BENCH=system CORNER=tt` | the main job: the whole circuit at tt with the sequencer, printing the four outputs' phases in each state and the supply power |
| `make test` | unit tests, netlists and the sequencer from source, then `signoff run` on every configuration in `signoff/` |
| `make blocks CORNER=tt` | the block benches of the design review (element tuning, detector duty and law, the law with the inputs the array gives it, mux settling, sequencer drive, time-step check) |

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
