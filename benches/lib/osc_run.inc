* The oscillator's runs for scripts/osc.py, shared by the osc and osc_cell benches: include
* inside .control once the node is set up (and, with a bank, trimmed). Needs the sources vemf,
* iinj and vosc_en, the coil's rcoil, the nets inp, inn and vdd, and the csparam osc_step.
* Writes osc_scalars.txt, osc_ac.txt and osc_tran.txt.

* receiving level of the node, oscillator off; the supply level for osc_en high
op
let osc_node_dc = (v(inp) + v(inn)) / 2
let osc_v = v(vdd)
set osc_vsup = "$&osc_v"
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
alter vosc_en dc = $osc_vsup
ac lin 1 123e6 123e6
let osc_y = 1 / v(inp, inn)
let osc_c = imag(osc_y) / (2 * pi * 123e6) * 1e12
let osc_g = real(osc_y) * 1e6
echo "c_node_on_pf $&osc_c" >> osc_scalars.txt
echo "g_node_on_us $&osc_g" >> osc_scalars.txt

* transient: coil back, its emf at 0 (an LO on the bench runs as in a calibration); osc_en
* rises at 50 ns with a 0.5 ns edge into the oscillator's own input inverter
alter rcoil 0.158
alter vosc_en dc = 0
alter @vemf[sin] = [ 0 0 123e6 ]
alter @vosc_en[pwl] = [ 0 0 50n 0 50.5n $osc_vsup ]
echo "enable_s 50.25e-9" >> osc_scalars.txt
save v(inp) v(inn)
tran $&osc_step 2.6u 0 $&osc_step
wrdata osc_tran.txt v(inp) v(inn)
