# Ebesync

Ebesync is a 2.4 GHz array of four coupled differential LC VCOs on SKY130 for the transmit side of a
phased-array radio. Detuning the two outer elements in opposite directions steers a constant phase
progression across the four outputs while all four stay locked. The IP is being built; the table of
results below fills in as the benches land.

## Required tools

The sign-off command `signoff` is required, with ngspice 45, xschem, Icarus Verilog and Python 3 with
numpy, scipy and pytest. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Items that
are not met yet are listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make test` | unit tests, netlists from the schematics, then `signoff run` on every configuration |
