* system: whole circuit, sequencer in Icarus, start-up then three starts at zero and both signs of outer detune
.param t_en=2n
* test mode from the start, so the ports settle with the array
.param test_on=1
* outer detune applied by the tester before the second and third starts; with the 200 ohm coupling
* halves 0.07 V is well inside the lock range at every corner (about 18 degrees at tt by York scaling)
.param dv_state=0.07
.include benches/array_sources.inc
.include benches/sequence.inc
.end
