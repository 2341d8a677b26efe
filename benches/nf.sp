Kapnor nf: noise figure against the coil resistance at 123 MHz
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"
.include benches/lib/coil_300k.inc

* F = noise referred to the emf over the coil resistor's own, 4 k 300 K R
setplot const
let coil_psd = 4 * 1.380649e-23 * 300 * 0.158
let nf_db = 0
let gain_signal = 0
let out_signal = 0
let out_image = 0
let out_third_low = 0
let out_third_high = 0

* core output: signal band, image band and the LO third-harmonic bands
noise v(xrx.rfp, xrx.rfn) vemf lin 1 123e6 123e6
let nf_db = 10 * log10(inoise_spectrum^2 / coil_psd)
let out_signal = onoise_spectrum^2
let gain_signal = onoise_spectrum^2 / inoise_spectrum^2
echo "nf_db = $&nf_db"
noise v(xrx.rfp, xrx.rfn) vemf lin 1 113e6 113e6
let out_image = onoise_spectrum^2
noise v(xrx.rfp, xrx.rfn) vemf lin 1 349e6 349e6
let out_third_low = onoise_spectrum^2
noise v(xrx.rfp, xrx.rfn) vemf lin 1 359e6 359e6
let out_third_high = onoise_spectrum^2

* estimate at the IF: core-output noise folded from both sidebands, third-harmonic
* bands weighted 1/9, mixer and later noise left out; ngspice has no periodic noise
let folded = out_signal + out_image + (out_third_low + out_third_high) / 9
let nf_if_db = 10 * log10(folded / (gain_signal * coil_psd))
echo "nf_if_db = $&nf_if_db"
.endc
.end
