Kapnor model chain: coil emf to the gain-stage output at 123 MHz
.include MODEL_CARDS
.include model/kapnor_chain.spice

* the bench's coil and LO, as on the transistor bench
vemf inn e1 dc 0 ac 1
rcoil e1 c1 0.158
lcoil c1 inp 32.5n
vlop lop 0 dc 0
vlon lon 0 dc 0
vblank tx_blank 0 0
cifp ifp 0 1p
cifn ifn 0 1p

xm inp inn lop lon ifp ifn tx_blank kapnor_model

.control
pre_osdi MODEL_OSDI
set num_threads=1
ac lin 1 123e6 123e6
let chain = v(xm.rfp, xm.rfn)
let re = real(chain)
let im = imag(chain)
echo "block model_chain $&re $&im"
let node = v(inp, inn)
let re = real(node)
let im = imag(node)
echo "block model_node $&re $&im"
.endc
.end
