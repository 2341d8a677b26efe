Kapnor osc: the oscillator at the trimmed code, its frequency against the node's AC resonance
.include benches/lib/receiver.inc

* transient step: the trapezoidal rule lowers the oscillation by (omega h)^2 / 12, 0.03 LSB
* at 25 ps (design review R32); 'signoff sim ... --at osc_step=12.5p' halves it
.param osc_step = 25p
.csparam osc_step = {osc_step}

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

.include benches/lib/osc_run.inc
.endc
.end
