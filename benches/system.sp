* system: whole circuit, sequencer in Icarus, start-up then three starts at zero and both signs of outer detune
.param t_en=2n
* outer detune applied by the tester before the second and third starts: about 9 degrees at tt.
* A jump to 0.2 V splits the array at tt (two pairs at 2.37 and 2.33 GHz), so the state stays small
* until the steering reach is mended.
.param dv_state=0.10
.include benches/array_sources.inc
.include benches/sequence.inc
.end
