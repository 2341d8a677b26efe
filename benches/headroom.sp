Kapnor headroom: saturation margin of the signal path and the IF common mode at the operating point
.include benches/lib/receiver.inc

.control
set num_threads=1
op

* Vds - Vdsat of every device in the signal path, magnitudes for the PMOS. ngspice
* substitutes no variable inside an @ device path, so each device is spelled out.
* The core, the mixer and the low-pass are their flat extractions (build/extracted/CELL.spice):
* each device is read at one finger, named as Magic numbered it; tests/test_probes.py holds
* each name to its drain, gate and source there.
let margin_mv = 1e6
let room = (abs(@m.xrx.xcore.x3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xcore.x3.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xcore.xlna.xm1p (extracted finger xcore.x3): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xcore.x2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xcore.x2.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xcore.xlna.xm1n (extracted finger xcore.x2): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xcore.x47.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xcore.x47.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xcore.xlna.xm2p (extracted finger xcore.x47): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xcore.x7.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xcore.x7.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xcore.xlna.xm2n (extracted finger xcore.x7): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xcore.x203.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xcore.x203.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xcore.xlna.xm3p (extracted finger xcore.x203): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xcore.x11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xcore.x11.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xcore.xlna.xm3n (extracted finger xcore.x11): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xcore.xgain.xm1p (extracted finger xcore.x0): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xcore.x89.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xcore.x89.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xcore.xgain.xm1n (extracted finger xcore.x89): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xcore.x110.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrx.xcore.x110.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom of xcore.xgain.xmt (extracted finger xcore.x110): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xmix.x0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrx.xmix.x0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom of xmix.xmrp (extracted finger xmix.x0): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xmix.x10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrx.xmix.x10.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom of xmix.xmrn (extracted finger xmix.x10): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xmix.x51.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xmix.x51.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xmix.xmq1 (extracted finger xmix.x51): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xmix.x3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xmix.x3.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xmix.xmq2 (extracted finger xmix.x3): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xmix.x108.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xmix.x108.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xmix.xmq3 (extracted finger xmix.x108): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xmix.x46.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xmix.x46.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xmix.xmq4 (extracted finger xmix.x46): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xmix.x4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xmix.x4.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xmix.xmlp (extracted finger xmix.x4): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xmix.x9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xmix.x9.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xmix.xmln (extracted finger xmix.x9): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xlpf.x32.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xlpf.x32.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xlpf.xmfp (extracted finger xlpf.x32): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xlpf.x30.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xlpf.x30.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom of xlpf.xmfn (extracted finger xlpf.x30): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xlpf.x0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrx.xlpf.x0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom of xlpf.xmsp (extracted finger xlpf.x0): $&room mV"
let margin_mv = min(margin_mv, room)
let room = (abs(@m.xrx.xlpf.x1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrx.xlpf.x1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom of xlpf.xmsn (extracted finger xlpf.x1): $&room mV"
let margin_mv = min(margin_mv, room)
echo "margin_mv = $&margin_mv"

* IF common mode inside 0.4 V to VDD - 0.4 V
let if_cm_v = (v(ifp) + v(ifn)) / 2
let if_cm_room_v = min(if_cm_v - 0.4, v(vdd) - 0.4 - if_cm_v)
echo "if_cm_v = $&if_cm_v"
echo "if_cm_room_v = $&if_cm_room_v"

* LNA gates against their replica level (design review R10)
let gate_v = v(inp)
let gate_error_mv = (v(inp) - v(xrx.ib_lna)) * 1000
echo "lna_gate_v = $&gate_v"
echo "lna_gate_error_mv = $&gate_error_mv"
.endc
.end
