Kapnor IF rows, transistors: coil emf to the IF, 123 MHz and its 113 MHz image, 3 us transients
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "block code $&code 0"

* IF and emf only
save v(ifp) v(ifn) v(inn) v(e1)

* 1 uV emf at 123 MHz, the chain bench's step. A transient is causal, so its
* first 2 us are the chain bench's 2 us run: the conversion gain is read over
* 1 to 2 us, as that bench reads it (at tt its IF samples up to 2 us were the
* chain bench's, point for point); the image over 2 to 3 us
tran 0.1n 3u 0 0.1n
let vif = v(ifp) - v(ifn)
let vemf = v(inn) - v(e1)
wrdata rx_if_123e6.txt vif vemf

* the same emf at the image, 113 MHz; the LO stays at 118 MHz. By 2 us the
* tank's ringing at its own resonance (2Q/omega, about 0.4 us) is under 1%:
* it too falls on the 5 MHz IF
alter @vemf[sin] = [ 0 1u 113e6 ]
tran 0.1n 3u 0 0.1n
let vif = v(ifp) - v(ifn)
let vemf = v(inn) - v(e1)
wrdata rx_if_113e6.txt vif vemf
.endc
.end
