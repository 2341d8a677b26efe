* Kapnor core: LNA and gain stage, the part that is drawn
.subckt kapnor_core inp inn outp outn ib_lna ib_cas ib_gain vdd vss

* LNA; its common-mode loop closes here, cms to cmg
xlna inp inn lnap lnan cm cm ib_lna ib_cas vdd vss kapnor_lna

* LNA to gain stage, about 60 um of metal 2 a side (wire estimate)
cwlp lnap vss 8f
cwln lnan vss 8f

xgain lnap lnan outp outn ib_gain vdd vss kapnor_gain
.ends kapnor_core
