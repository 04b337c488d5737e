* system: whole circuit, sequencer in Icarus, start-up then three starts at zero, +30 and -30 degrees
.param t_en=2n
* outer detune for about 30 degrees at tt, applied by the tester before each start
.param dv_state=0.30
.include benches/array_sources.inc
.include benches/sequence.inc
.end
