Kapnor osc_cell: the oscillator alone on a lumped node, its swing and start-up
* The oscillator as the receiver drives it (kapnor_bias gives ib_osc and ib_lna; osc_en from
* a logic edge), on a node of fixed elements in place of the tank, bank, blanking cell and
* LNA input. A short run of one cell, so that a fault in the oscillator is judged in minutes;
* the osc bench holds the same figures in the whole receiver.
vvdd vdd 0 {vdd}
vpd pd 0 0

* the bench coil, its emf at 0: 32.5 nH, 0.158 ohm
vemf inn e1 dc 0 ac 1 sin(0 0 123e6)
rcoil e1 c1 0.158
lcoil c1 inp 32.5n
iinj inn inp dc 0 ac 0

* the rest of the node at 123 MHz: 51.5 pF across with the coil; 30 pF a side to vss (the
* receiver's node reads 61 pF to vss at 123 MHz for both sides together, the bank at code 0,
* AC with a common-mode test current) and 36.3 pF across, less about 0.2 pF of the
* oscillator's own (set so that the AC resonance lies within 0.1 MHz of 123 MHz at tt)
cnd inp inn 36.3p
cnp inp 0 30p
cnn inn 0 30p
* the node's loss, about 9.6 uS across in the receiver at 123 MHz (osc bench, oscillator off),
* less the gate-bias lines below
rnd inp inn 118k

* the node's DC level: the LNA's replica as in kapnor_lna (XMR under its cascode XMRC, and
* XMCD over XRCS for the cascode's gate) on ib_lna and ib_cas, and the gate-bias lines, 480 um
* of 0.35 um poly a side, to the node; 0.52 to 0.67 V over the corners as in the receiver
xmr xr ib_lna 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6.4
xmrc ib_lna ib_cas xr 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=1.6
xmcd ib_cas ib_cas xcs 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=1.6
xrcs 0 xcs 0 sky130_fd_pr__res_high_po_0p35 l=20
xrgp ib_lna inp 0 sky130_fd_pr__res_high_po_0p35 l=480
xrgn ib_lna inn 0 sky130_fd_pr__res_high_po_0p35 l=480
cwb1 ib_lna 0 30f
cwb2 ib_cas 0 30f
cwb8 ib_osc 0 30f

* osc_en from a logic output: low, then its edge in the transient
vosc_en osc_en 0 0

xbias ib_lna ib_cas ib_gain ib_mix ib_lpf ib_trim ib_osc pd vdd 0 kapnor_bias
* the bias's other outputs into their receiver loads' levels: each a diode-connected lvt NMOS
xlg ib_gain ib_gain 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5
xlm ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5
xll ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5
xlt ib_trim ib_trim 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5
xosc inp inn osc_en ib_osc vdd 0 kapnor_osc

* transient step: 50 ps; the swing needs no more (the frequency's integrator pull, about
* 0.1 LSB here, is the osc bench's concern at 25 ps)
.param osc_step = 50p
.csparam osc_step = {osc_step}

.control
set num_threads=1
.include benches/lib/osc_run.inc
.endc
.end
