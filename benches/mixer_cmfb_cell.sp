Mixer CMFB loop gain, drawn mixer: the receiver's bench with the low-pass it loads
* signoff/kapnor_mixer.toml lists the mixer alone, so this deck brings the low-pass's netlist
.include netlist/kapnor_lpf.spice
.include benches/lib/mixer_cmfb.inc
.end
