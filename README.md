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

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make bench BENCH=system CORNER=tt` | the main job: the whole circuit at tt with the sequencer, printing the four outputs' phases in each state and the supply power |
| `make test` | unit tests, netlists and the sequencer from source, then `signoff run` on every configuration in `signoff/` |
| `make blocks CORNER=tt` | the block benches of the design review (element tuning, detector duty and law, mux settling, sequencer drive) |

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
