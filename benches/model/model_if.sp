Kapnor IF rows, model: coil emf to the IF, 123 MHz and its 113 MHz image, 3 us transients
.include MODEL_CARDS
.include model/kapnor_chain.spice

* bench coil: 1 uV emf at 123 MHz, 32.5 nH, 0.158 ohm, as on the transistor bench
vemf inn e1 dc 0 sin(0 1u 123e6)
rcoil e1 c1 0.158
lcoil c1 inp 32.5n

* bench LO: 118 MHz, 0.4 V peak a side behind 50 ohm
vlop lo1 0 dc 0 sin(0 0.4 118e6 0 0 0)
vlon lo2 0 dc 0 sin(0 0.4 118e6 0 0 180)
rlop lo1 lop 50
rlon lo2 lon 50

* blanking off; LED driver input as load
vblank tx_blank 0 0
cifp ifp 0 1p
cifn ifn 0 1p

xm inp inn lop lon ifp ifn tx_blank kapnor_model

.control
pre_osdi MODEL_OSDI
set num_threads=1

* IF and emf only
save v(ifp) v(ifn) v(inn) v(e1)

* the transistor deck's step and windows. The trapezoidal rule at 0.1 ns
* detunes the tank by about 5e-4 (60 kHz), and both chains alike: at tt,
* going to 0.05 ns raised the gain by 0.16 dB (model) and 0.14 dB
* (transistors) and deepened the image by 0.23 dB in both
tran 0.1n 3u 0 0.1n
let vif = v(ifp) - v(ifn)
let vemf = v(inn) - v(e1)
wrdata model_if_123e6.txt vif vemf

* the image, 113 MHz, LO at 118 MHz
alter @vemf[sin] = [ 0 1u 113e6 ]
tran 0.1n 3u 0 0.1n
let vif = v(ifp) - v(ifn)
let vemf = v(inn) - v(e1)
wrdata model_if_113e6.txt vif vemf
.endc
.end
