# Kapnor

Kapnor is the receive front end of an optically powered catheter-tracking chip that works inside a 2.9 T MRI bore, built on SKY130. It resonates the 123 MHz tracking coil on chip for passive voltage gain, so the coil's own noise sets the noise figure (noise matching, not 50 ohm matching), then amplifies the signal, mixes it down to 5 MHz and buffers it for an LED uplink, on a 1.4 to 1.8 V rail that sags.

```
 coil: emf - 32.5 nH - 0.158 ohm -+- inp -+------+-------+-------+--> LNA --AC--> gain --AC--+
                                  |       | Cfix | trim  | blank |   (kapnor_core)            |
                                  +- inn -+      | 7 bit | clamp +-->                         v
 LO 118 MHz, 50 ohm a side ---- lop/lon --AC---------------------------------------------> mixer
                                                                                  5 MHz IF |
                                  ifp/ifn <-- followers <--AC-- RC 12 MHz <----------------+
 bias: constant-gm with start-up --> every block's currents, cascode and common-mode levels
```

## Results

doc/datasheet.md is the IP's datasheet: ports, operating conditions, these results by corner, the main curves, the model and the move from 1.2 V to 1.8 V devices.


Every figure in this table is from one run of `signoff run signoff/kapnor.toml` on 2026-12-23, which ends SIGNOFF PASS: every row is met at every corner. It runs at the four corners of the locked limits: tt (1.8 V, 27 C), ss_cold (1.4 V, -40 C), ss_hot (1.4 V, 85 C) and ff_hot (1.8 V, 85 C), with resistors and capacitors at their matching corner (high at ss, low at ff). The LNA and gain stage (kapnor_core) are simulated from the extraction of their drawn layout; every other block from its schematic. Rows with mismatch samples take them at tt with fixed seeds.

| row | limit | worst figure | where |
|---|---|---|---|
| nf | at most 1.5 dB | 0.70 dB | ss_hot |
| nf_stretch (stretch) | at most 0.9 dB at tt | 0.42 dB | tt |
| alpha | at least 140 | 149.8 | ss_hot |
| core_gain | at least 32 dB | 35.7 dB | tt, sample 9 of 10 |
| core_gain_corners | at least 32 dB | 35.9 dB | ss_hot |
| gain_window | at most 3 dB | 1.39 dB | ff_hot |
| conv_gain | at least 34 dB | 47.7 dB | tt, sample 7 of 8 |
| conv_gain_corners | at least 34 dB | 46.5 dB | ss_hot |
| function_tt | at least 34 dB | 48.4 dB | tt |
| supply_current | at most 5 mA | 2.46 mA | tt |
| node_loss | at least 40 kohm | 81.5 kohm | ss_hot |
| lna_noise | at most 3 nV/rtHz | 2.55 nV/rtHz | ff_hot |
| trim_tau | at most 1 ps | 0.54 ps | ss_cold |
| trim_bank | at least 200 kohm | 272.5 kohm | ff_hot |
| lna_cmfb_pm | at least 60 deg | 101.9 deg | ss_cold |
| mixer_cmfb_pm | at least 60 deg | 152.7 deg | ff_hot |
| bias_startup | at most 10 us | 0 us after the ramp's end | every corner |
| headroom (project) | at least 50 mV | 96.3 mV | ss_hot |
| headroom_mismatch (project) | at least 50 mV | 122.4 mV | tt, sample 3 of 10 |
| if_cm (project) | room at least 0 V | 0.19 V | ss_hot |
| core_input_lossy (project) | at least 0 uS | 0.91 uS | ss_hot |
| alpha_sag (project) | at least 140 | 148.9 | ss_hot |
| blank_peak (project) | at most 200 mV | 112 mV | ss_cold |
| blank_recovery (project) | at most 5 us | 0.16 us | tt |
| standby_current (project) | at most 100 uA | 86.4 uA | ff_hot |
| standby_node_dc (project) | at most 10 mV | 0.009 mV | ss_hot |
| standby_wake (project) | at most 5 us | 1.0 us | ss_cold |
| model_agreement | within 0.5 dB | 0.100 dB | ss_hot |
| model_if_gain (project) | within 1 dB | -0.30 dB | ff_hot |
| model_image (project) | within 1 dB | -0.019 dB | ff_hot |

The core_gain and conv_gain rows take their mismatch samples at typical alone, so the rows marked "corners" hold the same limits at every corner. core_input_lossy holds the real part of the core's input admittance above zero from 1 MHz to 10 GHz, so the LNA's neutralisation (below) never turns into a negative resistance at the node. The IF-referred noise figure is an estimate from .noise (ngspice has no periodic noise analysis) with both sidebands folded, and reads 1.17 dB at ss_hot in the same run. Both configurations' planted faults are caught (four in the receiver's, one in the core's). The standby rows are the project's, beyond the specification (section Standby below). The locked limits also hold rows for a drawn mixer, low-pass and bias (signoff/kapnor_mixer.limits.toml, kapnor_lpf.limits.toml and kapnor_bias.limits.toml); those cells are not drawn yet, so no configuration includes those files and their rows are not run.

### Node loss by block

The alpha bench copies each block that hangs on the resonant node onto a driven node of its own and prints its share of the node's differential conductance, in uS; the shares add up to 1/Rx. Extracted core: the run above. Schematic core: `signoff sim signoff/kapnor.toml alpha --corner tt,ss_cold,ss_hot,ff_hot --schematic` of the same day.

| corner | Cfix | trim bank | blanking | core, schematic | core, extracted | Rx, schematic | Rx, extracted |
|---|---|---|---|---|---|---|---|
| tt | 4.32 | 2.48 | 0.13 | 2.39 | 2.52 | 107.2 kohm | 105.8 kohm |
| ss_cold | 5.89 | 1.36 to 1.41 | 0.15 | 2.29 | 2.30 | 102.7 kohm | 103.1 kohm |
| ss_hot | 8.63 | 1.37 to 1.44 | 0.16 | 2.12 | 2.10 | 80.9 kohm | 81.5 kohm |
| ff_hot | 2.86 | 3.44 to 3.47 | 0.11 | 2.63 | 2.83 | 110.2 kohm | 108.1 kohm |

The trim bank's share moves a little between the two runs because the extracted core finds a code one step away at ss_cold, ss_hot and ff_hot. The core's share was 9.3 uS at ss_hot before its input was neutralised: the input pair's gate-drain capacitance sees the cascode source swing with a quadrature part and puts a real part at the gate; cross-coupled 80 fF MIMs from each gate to the other side's cascode source cancel about two thirds of it. Cfix is fed from both ends of each half, with its straps, plates and via fields carried as named estimates beside the capacitor (doc/design_review.rst, R11 and R16).

## Drawn core

The LNA and gain stage are drawn as one cell, kapnor_core, by one Magic script, layout/kapnor_core.tcl, with the kit's device generators: the input pair as one diffusion of 80 two-finger units (A B B A ...) with a dummy finger at each end, contacted over the middle 40% of each finger's width; the cascodes beside it; the PMOS loads interdigitated in one n-well (4 fingers of 9 um a side); the gate-bias line as 8 separate res_high_po_0p35 bars a side (L 60 um each); the bleed, Rcf and gain-stage resistors; the AC-coupling, decoupling and neutralisation MIMs; and the two standby switches on the main cascodes' gate net (section Standby). The gain-stage outputs leave at the right edge, about 180 um from inp and inn at the left, and the extraction shows no capacitance between them.

![kapnor_core layout](doc/kapnor_core_layout.png)

The picture is generated by scripts/layout_png.py from the GDS that `make layout` writes.

`signoff run signoff/kapnor_core.toml` ends in SIGNOFF PASS: drc (the kit's KLayout deck and Magic's full rules) with no violation, lvs matched, pex, the planted layout fault caught by lvs, and the input noise of the drawn core alone, loaded as in the receiver by the mixer's own netlist with the low-pass, followers and IF load behind it (design review R22):

| corner | input_noise, extracted (at most 3 nV/rtHz) | the same bench on the schematic |
|---|---|---|
| tt | 2.05 | 2.06 |
| ss_cold | 1.60 | 1.56 |
| ss_hot | 2.50 | 2.45 |
| ff_hot | 2.58 | 2.64 |

The extracted figures are from `signoff run signoff/kapnor_core.toml` of 2026-12-23 (48 devices and 12 ports matched, 655 fF of wiring, 17,263 um2); the schematic's from `signoff sim signoff/kapnor_core.toml core_noise --corner tt,ss_cold,ss_hot,ff_hot --schematic` of the same day. The load's change from the earlier R and C stand-in moved neither set by more than 0.001 nV/rtHz.

## Standby

A tracking sequence listens for a few milliseconds in each repetition, and the receiver sleeps between those windows, so that the optical link carries the average power rather than the peak. The pin pd (0 or VDD, high for standby) puts it to sleep. The bias cell keeps its constant-gm core and start-up, ib_lna and ib_cas with the LNA's replica, and ib_trim, so the LNA gate level, the node's DC and the trim bank's off level hold. It cuts the currents of the gain stage, the mixer and the followers with a series switch in each output and holds their mirrors at vss. Inside kapnor_core the main cascodes' gates sit on a net of their own, with the 0.8 pF XCC on it: a PMOS passes ib_cas to it while pd is low and an NMOS pulls it to vss while pd is high, while the replica keeps ib_cas (design review R24). The mixer holds its output common mode at its own reference while asleep, so that on wake the IF common mode does not fall out of its room.

From the run above (extracted core, every other block from its schematic), with the rows standby_current, standby_node_dc and standby_wake:

| corner | current asleep | current awake (LO off) | average at a 10% duty cycle | node DC, asleep less awake | wake | IF common mode on wake: lowest, settled within 20 mV |
|---|---|---|---|---|---|---|
| tt | 59.2 uA | 2.44 mA | 297 uA | 0.006 mV | 0.63 us | 1.009 V, 0.72 us |
| ss_cold | 37.0 uA | 1.56 mA | 189 uA | 0.007 mV | 1.0 us | 0.569 V, 0.86 us |
| ss_hot | 50.5 uA | 2.18 mA | 264 uA | 0.009 mV | 0.8 us | 0.589 V, 0.77 us |
| ff_hot | 86.4 uA | 3.33 mA | 410 uA | 0.001 mV | 0.4 us | 1.010 V, 0.59 us |

The currents come from transients, never from an operating point alone: the standby bench takes the worse of a transient from the standby operating point and the state that a transient from the active state reaches 200 us after pd rises. The average is 0.1 times the current awake plus 0.9 times the current asleep. The wake runs from pd falling until the conversion gain (IF over node) stays within 1 dB of its settled value, on the whole receiver started asleep with the coil's 1 uV emf and the LO running throughout; it is good to about 0.1 us. At ss_cold it is set by the mixer's bias charging its gate couplings from 0 V. The blanking switch works as before in standby: `make burst-standby` at ss_cold reads a blanked node peak of 112.9 mV with pd high against 112.0 mV awake (doc/modes.md). A planted fault, the cascodes' pull-down put on ib_cas in schematic and layout, lifts the node by 0.7 to 1.3 V in standby and fails standby_node_dc.

## Mode changes and crossings

doc/modes.md records `make wake` and `make sag` at every corner on the extracted core. After the rail comes up from 0 V, a pre-charge in the trim bank charges the off bits' mid-points while a hold keeps the node at the LNA's gate level: the LNA current is within 1% of its level 95 us (tt) to 515 us (ss_hot) after a 1 us ramp, with at most 15.7% of overshoot (ss_cold), where it took 0.85 to 3.8 ms without the pre-charge. A sag of the rail from 1.8 to 1.4 V and back in 1 us edges with the code held costs the core gain 0.8 to 1.0 dB at the low rail, 1.3 to 2.1 dB at its lowest window, and the gain is back within 1 dB as soon as the rail is.

doc/crossings.md records every bench at five corners where process, passives, supply and temperature cross (`make crossings`): every row is met there, after the LNA's loads were widened for the one crossing (ss with low resistors, 1.4 V, 85 C) where its cascode had left saturation.

## Model

model/kapnor.va holds one Verilog-A module per block (tank, blanking switch, LNA, gain stage, mixer, low-pass with buffer), each written as its equations, and model/kapnor_chain.spice wires them as the receiver, because OpenVAF takes no module instances. `make model` compiles it into build/model/kapnor.osdi. The model bench (scripts/model.py, a command bench of signoff/kapnor.toml) takes every parameter from a deck of one block alone at the corner it is given, biased by kapnor_bias, the core from its extraction: each stage's short-circuit transconductance, input, reverse and output admittances and current limit, the mixer's switch from its conversion with the bench LO, the low-pass's poly, shunt and followers. Each module carries its input admittance, so the model chain composes the loading itself. The model chain is then held against the transistor receiver three ways: at 123 MHz from the coil emf to the gain-stage output (row model_agreement, 0.002 to 0.100 dB in the run above), and at the IF, where no parameter was fitted, by a 3 us transient of each whole chain: the conversion gain from the coil emf to the IF (row model_if_gain, -0.04 to -0.30 dB) and the image response, 113 MHz in against 123 MHz (row model_image, -0.004 to -0.019 dB). The planted fault tests/faults/gain_load_short.patch types the gain stage's loads at a third of their length: the core gain row fails, and the model's load resistance from the stage's deck alone falls from 1.185 to 0.627 kohm at tt with it (doc/datasheet.md, section Behavioural model).

## Devices

doc/devices.md sets the SKY130 1.8 V devices, at the bias the receiver gives them (`make devices`, schematic devices at every corner), beside the published design's 1.2 V devices. The L 0.15 um lvt input device runs at 1.53 uA/um with gm/Id 21.2 /V and a drain noise factor of 1.43 at tt, against the 1 that the published design assumed. With that, and with the image band that the mixer folds in (design review R4), the LNA runs 13.0 mS a side where the published one ran 6.3 mS.

## Model records

doc/model_records.md records `make records` of 2026-12-23: the long records run on the Verilog-A model, with cards from the model bench's decks of each block alone at each corner (and from bench model_blocks over supply and temperature); each section says where the model and the transistors still differ. The tank rejects the 113 MHz image by 27.4 to 27.6 dB, and the model's image response at the IF is within 0.02 dB of the transistors'. Compression differs most: the model's LNA is linear (its short-circuit current does not compress), and its gain stage, whose limit is fitted with the output shorted, compresses more than the transistors' does in place, so the model puts the 1 dB point at 4.0 (ss_cold) to 6.2 mV (ff_hot) of node amplitude and reads 2.05 to 2.71 dB more compression at 48 mV; in place the transistors' LNA is within 0.5 dB of its small-signal gain there. Over supply and temperature the model's chain gain stays within 0.11 dB of the transistors' at every point. The model reads the blanked node peak at 0.30 to 0.90 times the transistors'; its blanking switch is one conductance taken at the node's DC level, so the transistor burst bench stays the figure for blanking.

## Commands

The main job, the whole receiver at typical with its conversion gain printed. On a fresh clone it first writes the netlists and draws the core, then runs the chain bench once at tt, without the conversion-gain row's mismatch samples; it took 64 s of wall time on a fresh clone on 2026-12-23 (48.4 dB, 2.46 mA):

    make chain

The blanked transmit burst at typical (54 mV of coil emf, tx_blank high, then released), printing the node's peak and the core gain's recovery:

    make burst

The mode changes at every corner (rail from 0 V in 1 us and 100 us; a sag from 1.8 to 1.4 V and back), recorded in doc/modes.md, and each block's bench at the five crossing corners, recorded in doc/crossings.md:

    make wake
    make sag
    make crossings

The same burst with pd high (standby) beside pd low at ss_cold, where the blanking switch is weakest, recorded in doc/modes.md; and the IF path's -3 dB corner and droop at 5 MHz at every corner (design review R23), recorded in doc/datasheet.md:

    make burst-standby
    make ifcorner

The datasheet's curves (doc/alpha.png, doc/nf.png, doc/core_gain_supply.png and doc/if_waveform.png), drawn by scripts/datasheet_plots.py from the runs of the benches in benches/datasheet.toml, two at a time, with the extracted core:

    make plots

The kit's devices at the bias the design gives them, at every corner, recorded in doc/devices.md:

    make devices

The long records on the model (compression, image rejection, the IF against the transistors, IF spectrum, the blanked burst, gain over supply and temperature), recorded in doc/model_records.md; 27 minutes on two cores on 2026-12-23. `make records-NAME` runs one of them (compression, image, if, spectrum, burst, gain) into build/records:

    make records

The behavioural model compiled by OpenVAF, and the model bench at one corner, printing the model's parameters, its chain gain at 123 MHz and its IF gain and image response beside the transistors' (about 4 minutes a corner, most of it the transistor receiver's two 3 us transients); bench model_blocks gives the same cards without the IF transients in about a minute:

    make model
    signoff sim signoff/kapnor.toml model --corner tt
    signoff sim signoff/kapnor.toml model_blocks --corner tt

The drawn core's GDS (build/layout/kapnor_core.gds; needs Magic) and its flat extraction (build/extracted/kapnor_core.spice), whose device names the headroom and LNA-noise benches read:

    make layout
    make extract

The tests, as CI runs them (every configuration in signoff/ through `signoff run`, then the scripts' tests):

    make check

`signoff` is a required tool: it is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in signoff/pending, which CI prints. Other tools used: ngspice, xschem, Magic, OpenVAF, GNU make and Python 3 with NumPy and pytest (and matplotlib for `make plots`); the SKY130 kit is expected under $PDK_ROOT (default /opt/pdk).
