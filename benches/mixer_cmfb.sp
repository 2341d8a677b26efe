mixer CMFB loop gain, broken between cmo and cmg (Middlebrook double injection)
.include benches/lib/mixer_cmfb.inc
.end
