Kapnor datasheet: noise figure against the coil resistance from 100 to 145 MHz after trim
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"
.include benches/lib/coil_300k.inc

* F = noise referred to the emf over the coil resistor's own, 4 k 300 K R
setplot const
let coil_psd = 4 * 1.380649e-23 * 300 * 0.158

* a sweep leaves its integrated plot current; the spectrum is the one before
noise v(xrx.rfp, xrx.rfn) vemf lin 451 100e6 145e6
setplot previous
let nf_db = 10 * log10(inoise_spectrum^2 / const.coil_psd)
wrdata nf_curve.txt nf_db
let nf_min_db = vecmin(nf_db)
echo "nf_min_db = $&nf_min_db"

noise v(xrx.rfp, xrx.rfn) vemf lin 1 123e6 123e6
let nf_db = 10 * log10(inoise_spectrum^2 / const.coil_psd)
echo "nf_db = $&nf_db"
.endc
.end
