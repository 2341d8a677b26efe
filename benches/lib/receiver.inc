* Kapnor receiver on its bench: coil, LO from 50 ohm, trim and blanking pins, IF load
.include netlist/kapnor_rx.spice

vvdd vdd 0 {vdd}
vpd pd 0 0

* bench coil: 1 uV emf at 123 MHz, 32.5 nH, 0.158 ohm
vemf inn e1 dc 0 ac 1 sin(0 1u 123e6)
rcoil e1 c1 0.158
lcoil c1 inp 32.5n

* AC test current into the node, for its admittance with the coil removed
iinj inn inp dc 0 ac 0

* bench LO: 118 MHz, 0.4 V peak a side behind 50 ohm
vlop lo1 0 dc 0 sin(0 0.4 118e6 0 0 0)
vlon lo2 0 dc 0 sin(0 0.4 118e6 0 0 180)
rlop lo1 lop 50
rlon lo2 lon 50

* trim pins, set by the search; blanking off
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vblank tx_blank 0 0

* LED driver input as load
cifp ifp 0 1p
cifn ifn 0 1p

.include benches/lib/cal_idle.inc
xrx inp inn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 trim6 tx_blank pd cal busy osc_en clk_lo clk_if ready
+ vdd 0 kapnor_rx
