Kapnor model record: chain gain at 123 MHz, to the gain-stage output and to the IF
.include MODEL_CARDS
.include benches/records/bench.inc

vemf inn e1 dc 0 ac 1 sin(0 1u 123e6)
vblank tx_blank 0 0

.control
pre_osdi MODEL_OSDI
set num_threads=1

ac lin 1 123e6 123e6
let node = v(inp, inn)
let out = v(xm.rfp, xm.rfn)
let re = real(node)
let im = imag(node)
echo "block node $&re $&im"
let re = real(out)
let im = imag(out)
echo "block out $&re $&im"

* 1 uV of emf; the IF is read over the last 2 us, after the tank has settled
tran 0.05n 4u 2u 0.05n
linearize v(ifp) v(ifn) v(inn) v(e1)
let vif = v(ifp) - v(ifn)
let vemf = v(inn) - v(e1)
wrdata gain_if.txt vif vemf
.endc
.end
