* Node loss by block: each block that hangs on the resonant node is copied onto a
* node of its own, driven differentially (0.5 V a side in AC) about the receiver's
* node DC, with its own bias cell and the receiver's trim pins; its share is the
* real part of the differential current it draws. The copies load nothing of the
* receiver's. Include after benches/lib/receiver.inc; the control part is
* benches/lib/node_shares_run.inc.

* node DC for the copies, set from the receiver's operating point
vshcm shcm 0 dc 0.6

* capacitor
vshtp shtp shcm dc 0 ac 0.5
vshtn shtn shcm dc 0 ac 0.5 180
xshtank shtp shtn 0 kapnor_tank

* trim bank at the receiver's code, off level and LNA gate level (its node
* hold, off at DC) from its own bias cell
vshrp shrp shcm dc 0 ac 0.5
vshrn shrn shcm dc 0 ac 0.5 180
xshtrim shrp shrn trim0 trim1 trim2 trim3 trim4 trim5 trim6 shib_trim shib_lna 0 kapnor_trim

* blanking, off
vshbp shbp shcm dc 0 ac 0.5
vshbn shbn shcm dc 0 ac 0.5 180
xshblank shbp shbn tx_blank vdd 0 kapnor_blank

* core with its load as in kapnor_rx: wire, mixer (LO from its own 50 ohm) and low-pass
vshcp shcp shcm dc 0 ac 0.5
vshcn shcn shcm dc 0 ac 0.5 180
xshcore shcp shcn shrfp shrfn shlcm shlcm shib_lna shib_cas shib_gain pd vdd 0 kapnor_core
cshwrp shrfp 0 12f
cshwrn shrfn 0 12f
rshlop lo1 shlop 50
rshlon lo2 shlon 50
xshmix shrfp shrfn shlop shlon shmixp shmixn shcmfb shcmfb shib_mix pd vdd 0 kapnor_mixer
xshlpf shmixp shmixn shifp shifn shib_lpf vdd 0 kapnor_lpf
cshifp shifp 0 1p
cshifn shifn 0 1p
* oscillator, off as while receiving, with its own bias output
vshop shop shcm dc 0 ac 0.5
vshon shon shcm dc 0 ac 0.5 180
xshosc shop shon osc_en shib_osc vdd 0 kapnor_osc
xshbias shib_lna shib_cas shib_gain shib_mix shib_lpf shib_trim shib_osc pd vdd 0 kapnor_bias
