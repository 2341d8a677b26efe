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

* receiving level of the node, oscillator off
op
let osc_node_dc = (v(inp) + v(inn)) / 2
echo "node_dc_v $&osc_node_dc" > osc_scalars.txt
echo "step_s $&osc_step" >> osc_scalars.txt

* the node with the coil, oscillator off: its impedance for 1 A in, around the resonance
alter vemf acmag = 0
alter iinj acmag = 1
ac lin 401 122e6 124e6
wrdata osc_ac.txt v(inp, inn)

* the node without the coil at 123 MHz, oscillator off and then on (operating point at
* full tail current): differential capacitance and conductance
alter rcoil 1e12
ac lin 1 123e6 123e6
let osc_y = 1 / v(inp, inn)
let osc_c = imag(osc_y) / (2 * pi * 123e6) * 1e12
let osc_g = real(osc_y) * 1e6
echo "c_node_off_pf $&osc_c" >> osc_scalars.txt
echo "g_node_off_us $&osc_g" >> osc_scalars.txt
alter vosc_en dc = $ts_vsup
ac lin 1 123e6 123e6
let osc_y = 1 / v(inp, inn)
let osc_c = imag(osc_y) / (2 * pi * 123e6) * 1e12
let osc_g = real(osc_y) * 1e6
echo "c_node_on_pf $&osc_c" >> osc_scalars.txt
echo "g_node_on_us $&osc_g" >> osc_scalars.txt

* transient: coil back, its emf at 0, the LO running as in a calibration; osc_en rises at
* 50 ns with a 0.5 ns edge into the oscillator's own input inverter
alter rcoil 0.158
alter vosc_en dc = 0
alter @vemf[sin] = [ 0 0 123e6 ]
alter @vosc_en[pwl] = [ 0 0 50n 0 50.5n $ts_vsup ]
echo "enable_s 50.25e-9" >> osc_scalars.txt
save v(inp) v(inn)
tran $&osc_step 2.6u 0 $&osc_step
wrdata osc_tran.txt v(inp) v(inn)
.endc
.end
