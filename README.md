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
| vdet1, vdet4 | in | 0 to vdd | zero detune at vdetc = vdd - 0.76 V |
| out1p to out4n | out | about 0.4 V peak a side | 100 fF load each |
| tp | out | 0 to vdd | test pin, 5 pF // 1 Mohm tester channel |
| clk, rst_n, start | in | 0 or vdd | tester, 50 MHz clock |
| sample, done | out | 0 or vdd | tester |

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated by `signoff sim` on the
bench named, at the corner given; the model is not built yet. `signoff/pending` lists what is not met.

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
| production-test read error at the 30 deg target, worst pair and sign | at most 5 deg (not met) | 8.04 | | | `prodtest` |
| production-test steps against the 30 deg target | at most 2 deg (not met) | 2.27 | | | `prodtest` |
| supply power, locked and steered | at most 72 mW | 56.6 | | | `system` |
| outputs locked with the sequencer completing (function) | 4 | 4 | 4 | 4 | `system` |
| sequencer testbench failures, checks, unknowns after reset | 0, at least 1, 0 | 0, 693, 0 | | | `seq` |

The tt frequencies come from the CI run, the others from design runs of the same netlists. In the system run at tt the outputs steered to -28.7, -32.3 and -28.3
degrees at +0.07 V of outer detune and to the mirror image at -0.07 V, at 2.408 GHz, with every read of the
sequencer within 0.22% of its detector.

The lock-range and production-test figures come from design runs (`signoff sim`, schematic) at commit
a1593b5, the commit that gave the production-test bench the corner's supply and the lock-range stair 40 ns of
settling per level. In the production test at tt the detector read the 30 degree steps as 24.7, 28.9 and 26.0
degrees one way and 20.2, 25.2 and 22.5 the other; the cause is in `doc/failures.md`.

Halving the maximum time step from 8 to 4 ps moved no step by more than 0.06 degrees and the frequency by
0.088% (`stepcheck` at tt, schematic, at 0.1 V of outer detune: steps -34.4, -38.1 and -35.2 degrees, on the
current design; the first check, before the steering change, gave 0.07 degrees and 0.11%).

## Simulation cost

| bench | corner | CPU (design runs, 8 ps step) |
|---|---|---|
| `system`, 1.72 us | tt | about 10 CPU-minutes |
| `tune`, 320 ns | each | about 1.5 CPU-minutes |
| `steer`, 900 ns | each | about 5 CPU-minutes |
| `prodtest`, searches plus 1.72 us | each target | about 13 CPU-minutes |

The CI run on a clean clone (.ci/run, 8 cores) took 50 minutes of wall time in `signoff run` (2993 s for the
specification check). signoff's report carries no CPU time per run, so the table gives each run's wall time from
its run folder; with at most eight runs at once on eight cores this is close to its CPU time. The sum is about
310 CPU-minutes, above the plan's 240, and the production-test runs take most of it.

| bench | runs | wall time per run in CI |
|---|---|---|
| `system` | tt, slow, fast | 15.8, 13.5, 19.8 min |
| `prodtest` | three targets at each corner | 17 to 24 min |
| `steer` | each corner | 7 min |
| `startup` | slow | 6.5 min |
| `lockrange` | each corner | 5 min (each ends at the first stair level) |
| `tune` | each corner | 2.5 min |
| `uniform` | 16 mismatch samples at tt | about 2 min |

That CI run ended SIGNOFF FAIL on one item: the production-test row, which fails on a measurement error in
its bench and was not yet on the pending list; it is listed now. Every other failing item was on the list.
In it, `system` at fast also locked all four outputs through the sequence (74.4 mW at 1.98 V and 85 C).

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
