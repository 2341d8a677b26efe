Kapnor datasheet: alpha and the node voltage from 113 to 133 MHz after trim
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

* the emf is 1 V in AC, so the node voltage reads as alpha; vemf's plus side is
* on inn, so the phase is taken of v(inn, inp) to follow the loop
ac lin 201 113e6 133e6
let alpha = mag(v(inp, inn))
let phase_deg = 180 / pi * cph(v(inn, inp))
wrdata alpha_curve.txt alpha phase_deg
let alpha_peak = vecmax(alpha)
echo "alpha_peak = $&alpha_peak"

ac lin 1 123e6 123e6
let alpha = mag(v(inp, inn))
echo "alpha = $&alpha"
.endc
.end
