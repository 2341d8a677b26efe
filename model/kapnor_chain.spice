* Kapnor model chain: the blocks of model/kapnor.va wired as the receiver
* OpenVAF takes no module instances, so the chain is this subcircuit; the model
* cards (tank, blank, lna, gain, mixer, lpf) carry one corner's parameters.
.subckt kapnor_model inp inn lop lon ifp ifn tx_blank
ntank inp inn tank
nblank inp inn tx_blank blank
nlna inp inn lnap lnan lna
ngain lnap lnan rfp rfn gain
* kapnor_rx's wire estimate from the core to the mixer, about 100 um a side
cwrp rfp 0 12f
cwrn rfn 0 12f
nmix rfp rfn lop lon mixp mixn mixer
nlpf mixp mixn ifp ifn lpf
.ends kapnor_model
