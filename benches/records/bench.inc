* Kapnor model on the records' bench: coil, LO from 50 ohm, IF load; the deck adds
* the coil emf (inn to e1) and the blanking pin (vblank)
.include model/kapnor_chain.spice

* bench coil
rcoil e1 c1 0.158
lcoil c1 inp 32.5n

* bench LO: 118 MHz, 0.4 V peak a side behind 50 ohm
vlop lo1 0 dc 0 sin(0 0.4 118e6 0 0 0)
vlon lo2 0 dc 0 sin(0 0.4 118e6 0 0 180)
rlop lo1 lop 50
rlon lo2 lon 50

* LED driver input as load
cifp ifp 0 1p
cifn ifn 0 1p

xm inp inn lop lon ifp ifn tx_blank kapnor_model
