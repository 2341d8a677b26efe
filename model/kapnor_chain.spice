* Kapnor model chain: the blocks of model/kapnor.va wired as the receiver
* OpenVAF takes no module instances, so the chain is this subcircuit; the model
* cards (tank, blank, lna, gain, mixer, lpf) carry one corner's parameters.
.subckt kapnor_model inp inn lop lon ifp ifn tx_blank
ntank inp inn tank
nblank inp inn tx_blank blank
nlna inp inn lnap lnan lna
ngain lnap lnan rfp rfn gain
nmix rfp rfn lop lon mixp mixn mixer
nlpf mixp mixn ifp ifn lpf
.ends kapnor_model
