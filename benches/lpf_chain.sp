Kapnor lpf_chain: whole receiver, coil emf to buffered IF, with the drawn low-pass and followers
* this configuration's library is kapnor_lpf alone, simulated from its extraction; the deck
* brings every other cell of kapnor_rx from its netlist (the core's holds the LNA and gain stage)
.include netlist/kapnor_tank.spice
.include netlist/kapnor_trim.spice
.include netlist/kapnor_blank.spice
.include netlist/kapnor_core.spice
.include netlist/kapnor_mixer.spice
.include netlist/kapnor_bias.spice
.include netlist/kapnor_osc.spice
.include netlist/kapnor_losq.spice
.include netlist/kapnor_slicer.spice

* the chain bench's body: bench, trim search, transient, chain.txt
.include benches/lib/chain.inc
.end
