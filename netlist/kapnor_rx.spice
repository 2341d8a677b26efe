* Kapnor receive front end, top level
.subckt kapnor_rx inp inn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 trim6 tx_blank pd cal busy osc_en
+ clk_lo clk_if ready vdd vss

* resonant node: fixed capacitor, trim bank, transmit blanking; the bank's off
* level is made inside it from ib_trim, so it does not follow the rail (R12);
* its wake pre-charge holds the node at the LNA gate level ib_lna (R8)
xtank inp inn vss kapnor_tank
xtrim inp inn trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_trim ib_lna vss kapnor_trim
xblank inp inn tx_blank vdd vss kapnor_blank

* oscillator for the trim calibration: a negative conductance across the node while osc_en
* is high, off (and the same capacitance) while the receiver listens
xosc inp inn osc_en ib_osc vdd vss kapnor_osc

* LNA and gain stage, drawn as one cell; the LNA's common-mode loop closes here, cms to cmg
xcore inp inn rfp rfn lcm lcm ib_lna ib_cas ib_gain pd vdd vss kapnor_core

* core to mixer, about 100 um a side (wire estimate)
cwrp rfp vss 12f
cwrn rfn vss 12f

* mixer; its common-mode loop closes here, cmo to cmg; pd holds its outputs at vref
xmix rfp rfn lop lon mixp mixn cmfb cmfb ib_mix pd vdd vss kapnor_mixer

* low-pass and IF buffer
xlpf mixp mixn ifp ifn ib_lpf vdd vss kapnor_lpf

* bias lines run across the die, about 300 um each (wire estimate)
cwb1 ib_lna vss 30f
cwb2 ib_cas vss 30f
cwb3 ib_gain vss 30f
cwb4 ib_mix vss 30f
cwb6 ib_lpf vss 30f
cwb7 ib_trim vss 30f
cwb8 ib_osc vss 30f
xbias ib_lna ib_cas ib_gain ib_mix ib_lpf ib_trim ib_osc pd vdd vss kapnor_bias

* self-tuning trim's clocks, each off with no static current while the receiver listens: the
* LO squarer beside the mixer on the LO pins (clk_lo while cal or busy is high), the IF slicer
* on the followers' outputs (clk_if while cal is high)
xlosq lop lon cal busy clk_lo vdd vss kapnor_losq
xslicer ifp ifn cal clk_if vdd vss kapnor_slicer
.ends kapnor_rx
