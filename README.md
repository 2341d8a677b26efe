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


Every figure in the column "worst, four cells drawn" is from one run of `signoff run signoff/kapnor.toml` on 2026-12-23 (12.6 minutes for all five configurations, run one after another), which ends SIGNOFF PASS: every row is met at every corner. It runs at the four corners of the locked limits: tt (1.8 V, 27 C), ss_cold (1.4 V, -40 C), ss_hot (1.4 V, 85 C) and ff_hot (1.8 V, 85 C), with resistors and capacitors at their matching corner (high at ss, low at ff). In that run the LNA and gain stage (kapnor_core), the mixer (kapnor_mixer), the low-pass with its followers (kapnor_lpf) and the bias (kapnor_bias) are simulated from the extractions of their drawn layouts; the tank, the trim bank and the blanking switch from their schematics (section Drawn cells says why). The column "core alone drawn" is the earlier `signoff run` of the same day, in which only kapnor_core was extracted and the mixer, low-pass and bias still carried their schematics' wire estimates. Rows with mismatch samples take them at tt with fixed seeds.

| row | limit | worst, four cells drawn | where | worst, core alone drawn (where) |
|---|---|---|---|---|
| nf | at most 1.5 dB | 0.70 dB | ss_hot | 0.70 dB (ss_hot) |
| nf_stretch (stretch) | at most 0.9 dB at tt | 0.42 dB | tt | 0.42 dB (tt) |
| alpha | at least 140 | 149.9 | ss_hot | 149.8 (ss_hot) |
| core_gain | at least 32 dB | 35.6 dB | tt, sample 9 of 10 | 35.7 dB (tt, sample 9 of 10) |
| core_gain_corners | at least 32 dB | 35.8 dB | ss_hot | 35.9 dB (ss_hot) |
| gain_window | at most 3 dB | 1.39 dB | ff_hot | 1.39 dB (ff_hot) |
| conv_gain | at least 34 dB | 46.8 dB | tt, sample 1 of 8 | 47.7 dB (tt, sample 7 of 8) |
| conv_gain_corners | at least 34 dB | 45.8 dB | ss_hot | 46.5 dB (ss_hot) |
| function_tt | at least 34 dB | 47.8 dB | tt | 48.4 dB (tt) |
| supply_current | at most 5 mA | 2.44 mA | tt | 2.46 mA (tt) |
| node_loss | at least 40 kohm | 81.5 kohm | ss_hot | 81.5 kohm (ss_hot) |
| lna_noise (10 uA bench bias sources in place of kapnor_bias) | at most 3 nV/rtHz | 2.55 nV/rtHz | ff_hot | 2.55 nV/rtHz (ff_hot) |
| trim_tau | at most 1 ps | 0.54 ps | ss_cold | 0.54 ps (ss_cold) |
| trim_bank | at least 200 kohm | 272.4 kohm | ff_hot | 272.5 kohm (ff_hot) |
| lna_cmfb_pm | at least 60 deg | 101.9 deg | ss_cold | 101.9 deg (ss_cold) |
| mixer_cmfb_pm | at least 60 deg | 77.9 deg (a) | ff_hot | not rerun (a) |
| bias_startup | at most 10 us | 0 us after the ramp's end | every corner | 0 us after the ramp's end (every corner) |
| headroom (project) | at least 50 mV | 96.0 mV | ss_hot | 96.3 mV (ss_hot) |
| headroom_mismatch (project) | at least 50 mV | 125.2 mV | tt, sample 3 of 10 | 122.4 mV (tt, sample 3 of 10) |
| if_cm (project) | room at least 0 V | 0.20 V | ss_hot | 0.19 V (ss_hot) |
| core_input_lossy (project) | at least 0 uS | 0.91 uS | ss_hot | 0.91 uS (ss_hot) |
| alpha_sag (project) | at least 140 | 148.9 | ss_hot | 148.9 (ss_hot) |
| blank_peak (project) | at most 200 mV | 112 mV | ss_cold | 112 mV (ss_cold) |
| blank_recovery (project), after a 1.5 us blank, within 1 dB of the gain 5.5 us after release | at most 5 us | 0.16 us | tt | 0.16 us (tt) |
| standby_current (project) | at most 100 uA | 86.1 uA | ff_hot | 86.4 uA (ff_hot) |
| standby_node_dc (project) | at most 10 mV | 0.008 mV | ss_hot | 0.009 mV (ss_hot) |
| standby_wake (project) | at most 5 us | 1.0 us | ss_cold | 1.0 us (ss_cold) |
| model_agreement | within 0.5 dB | 0.101 dB | ss_hot | 0.100 dB (ss_hot) |
| model_if_gain (project) | within 1 dB | -0.17 dB | ff_hot | -0.30 dB (ff_hot) |
| model_image (project) | within 1 dB | -0.020 dB | ff_hot | -0.019 dB (ff_hot) |

The main job, the whole receiver at typical with its conversion gain printed, and then the tests as CI runs them (section Commands gives every command):

    make chain
    make check

(a) mixer_cmfb_pm is from `signoff sim signoff/kapnor.toml mixer_cmfb --corner tt,ss_cold,ss_hot,ff_hot --samples 0` of 2026-12-24, on the same netlists as the run above (tt 87.5, ss_cold 99.8, ss_hot 95.3, ff_hot 77.9 deg); the configuration with the core alone drawn was not rerun for it.

The core_gain and conv_gain rows take their mismatch samples at typical alone, so the rows marked "corners" hold the same limits at every corner. core_input_lossy holds the real part of the core's input admittance above zero from 1 MHz to 10 GHz, so the LNA's neutralisation (below) never turns into a negative resistance at the node. The IF-referred noise figure is an estimate from .noise (ngspice has no periodic noise analysis) with both sidebands folded, and reads 1.17 dB at ss_hot in the same run. Every configuration's planted faults are caught (four in the receiver's, one layout fault each in the core's and the bias's). The standby rows are the project's, beyond the specification (section Standby below). Each drawn cell also signs off alone, with its own locked row (section Drawn cells).

What moved when the mixer, low-pass and bias were drawn: the conversion gain fell by 0.5 to 0.7 dB at the corners (48.4 to 47.8 dB at tt, 46.5 to 45.8 dB at ss_hot). About 0.27 dB of it at tt is the RF pair's 24 fingers a side where the schematic had 25 (a scratch chain run at tt on the schematic mixer with 24 a side read 48.18 dB against 48.45); the rest comes with the extractions (about 67 fF of wiring on the mixer's gates, 32 to 37 fF on its outputs, and the low-pass's MIM contacts, below). The mismatch samples of conv_gain spread wider (46.8 to 48.9 dB against 47.7 to 49.8 dB), since the extracted RF pair and loads draw their mismatch finger by finger, where the schematic's copies made with m share one draw. The mixer's common-mode margin reads 5.8 to 7.8 deg below its schematic's (87.5 against 94.5 deg at tt; `signoff sim signoff/kapnor.toml mixer_cmfb --corner tt,ss_cold,ss_hot,ff_hot --samples 0` with and without `--schematic`, 2026-12-24). Of the other rows, headroom_mismatch's worst sample rose by 2.8 mV and model_if_gain's worst fell from -0.30 to -0.17 dB; the rest moved by under 1% of their limits.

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

| corner | input_noise, extracted (at most 3 nV/rtHz) (10 uA bench bias sources in place of kapnor_bias) | the same bench on the schematic |
|---|---|---|
| tt | 2.05 | 2.06 |
| ss_cold | 1.60 | 1.56 |
| ss_hot | 2.50 | 2.45 |
| ff_hot | 2.58 | 2.64 |

The extracted figures are from `signoff run signoff/kapnor_core.toml` of 2026-12-23 (48 devices and 12 ports matched, 655 fF of wiring, 17,263 um2); the schematic's from `signoff sim signoff/kapnor_core.toml core_noise --corner tt,ss_cold,ss_hot,ff_hot --schematic` of the same day. The load's change from the earlier R and C stand-in moved neither set by more than 0.001 nV/rtHz.

## Drawn cells

Four cells are drawn, each by one short Magic script (layout/CELL.tcl) with the kit's device generators and the drawing procs in layout/lib/draw.tcl, and each signs off in a configuration of its own (signoff/CELL.toml, kind analog): drc (the kit's KLayout deck and Magic's full rules) with no violation, lvs matched, pex, and its locked row at every corner with the cell extracted. `make layout` draws every cell and `make extract` writes their flat extractions, which the receiver's benches simulate. Areas, wiring and rows are from the `signoff run` of each configuration on 2026-12-23, all SIGNOFF PASS:

| cell | drawn as | area | extracted wiring | its row, tt / ss_cold / ss_hot / ff_hot |
|---|---|---|---|---|
| kapnor_core | section Drawn core | 17,263 um2 | 655 fF | input_noise 2.05 / 1.60 / 2.50 / 2.58 nV/rtHz (at most 3) (10 uA bench bias sources in place of kapnor_bias) |
| kapnor_mixer | RF pair as 12 two-finger units a side (A B B A) and the LO quad as 1 2 3 4 4 3 2 1 (two fingers each), each with dummies at its ends; the loads interdigitated in one n-well; the CMFB amplifier beside them; the reference divider as 10 separate poly bars | 6,870 um2 | 479 fF | mixer_cmfb_pm 86.1 / 98.6 / 94.1 / 76.4 deg (at least 60; `signoff sim signoff/kapnor_mixer.toml mixer_cmfb --corner tt,ss_cold,ss_hot,ff_hot --samples 0` of 2026-12-24) |
| kapnor_lpf | the two sides mirror images about the centre line: series poly, shunt and coupling MIMs, the 230 um gate-bias resistors as 10 bars of 23 um a side, each follower in its own deep n-well with its body tied to its source; the sinks and the level mirror in one two-row common-centroid array | 13,774 um2 | 733 fF | conv_gain 48.26 / 46.88 / 46.67 / 46.81 dB (at least 34) |
| kapnor_bias | the beta multiplier's 1 : 4 pair in one row (dummy, MN2, MN2, MN1, MN2, MN2, dummy); its PMOS mirror and the six output mirrors in one two-row common centroid, each device half in each row, dummies at the ends; the start-up apart, to the right; each standby switch in its own n-well | 4,164 um2 | 377 fF | bias_startup 0 / 0 / 0 / 0 us (at most 10) |

The low-pass's conv_gain runs the chain bench on the whole receiver with the low-pass extracted and every other cell from its netlist (benches/lpf_chain.sp); the mixer's common-mode loop is loaded by the low-pass's netlist (benches/mixer_cmfb_cell.sp). Each schematic lost its estimated wire loads when its cell was drawn; the wires between cells stay estimates in kapnor_rx, since the top level is not drawn. The mixer's RF pair is 24 fingers a side where the schematic had 25: 50 equal fingers in one row cannot put both sides on one centroid (their positions sum to an odd number of pitches), so the pair lost one finger a side and about 4% of its current (doc/failures.md, Drawn mixer).

![kapnor_mixer layout](doc/kapnor_mixer_layout.png)

![kapnor_lpf layout](doc/kapnor_lpf_layout.png)

![kapnor_bias layout](doc/kapnor_bias_layout.png)

The tank, the trim bank and the blanking switch stay on their schematics (design review R25). The tank's figure is metal loss, which a capacitance-only extraction cannot see: metal outside a resistor marker extracts as a perfect wire, so the extracted node loss would hold only what was typed in, and Magic's resistance extraction fails on a cell with no MOS; its straps, plates and via fields stay named estimates beside Cfix. The trim bank's and the blanking switch's thousands of 5 um fingers would each be kept as a device by the extraction and slow every transient bench of the receiver tens of times.

Planted faults in drawn cells patch their Magic scripts as well as their schematics and build with `make netlist layout` (design review R27): the low-pass's level resistor typed 140 um long instead of 14 um, in its schematic and in layout/kapnor_lpf.tcl, pulls the followers' gate level vlev down to about 0.19 V at ss_hot (the headroom bench on a patched copy reads an IF common-mode room of -0.40 V) and fails if_cm in the receiver's run. The bias's layout fault leaves one finger of the multiplier's 4x side off vr (its vr track stops one unit short) and is caught by lvs; on a copy of the good extraction with that finger's source moved to a net of its own, every output current fell by about 25% (9.92 to 7.48 uA at tt).

The extraction adds about 176 fF from each pole node fp/fn of the low-pass to vss and 84 fF to the follower gate, beside the MIMs' own models: Magic's overlap term of the top-plate contact's metal 4 over the bottom plate's metal 3, taken over each MIM's whole area. With the top plate between them this looks like the MIM counted twice; it was not tested further, and it errs toward a lower IF corner. With the low-pass, mixer and bias extracted, `make ifcorner` (2026-12-23) puts the IF path's upper -3 dB corner (design review R23) at 11.16 / 9.09 / 8.85 / 14.45 MHz (tt / ss_cold / ss_hot / ff_hot) and its droop at 5 MHz at 0.64 / 1.02 / 1.08 / 0.33 dB, against 11.79 / 9.55 / 9.29 / 15.34 MHz and 0.56 / 0.91 / 0.97 / 0.27 dB with those cells on their schematics; the conversion-gain rows carry the droop and hold.

## Standby

A tracking sequence listens for a few milliseconds in each repetition, and the receiver sleeps between those windows, so that the optical link carries the average power rather than the peak. The pin pd (0 or VDD, high for standby) puts it to sleep. The bias cell keeps its constant-gm core and start-up, ib_lna and ib_cas with the LNA's replica, and ib_trim, so the LNA gate level, the node's DC and the trim bank's off level hold. It cuts the currents of the gain stage, the mixer and the followers with a series switch in each output and holds their mirrors at vss. Inside kapnor_core the main cascodes' gates sit on a net of their own, with the 0.8 pF XCC on it: a PMOS passes ib_cas to it while pd is low and an NMOS pulls it to vss while pd is high, while the replica keeps ib_cas (design review R24). The mixer holds its output common mode at its own reference while asleep, so that on wake the IF common mode does not fall out of its room.

From the run above (core, mixer, low-pass and bias extracted), with the rows standby_current, standby_node_dc and standby_wake:

| corner | current asleep | current awake (LO off) | average at a 10% duty cycle | node DC, asleep less awake | wake | IF common mode on wake: lowest, settled within 20 mV |
|---|---|---|---|---|---|---|
| tt | 58.9 uA | 2.41 mA | 294 uA | 0.006 mV | 0.68 us | 1.010 V, 0.91 us |
| ss_cold | 36.9 uA | 1.54 mA | 188 uA | 0.007 mV | 1.0 us | 0.558 V, 0.91 us |
| ss_hot | 50.2 uA | 2.16 mA | 262 uA | 0.008 mV | 0.8 us | 0.593 V, 0.87 us |
| ff_hot | 86.1 uA | 3.29 mA | 406 uA | 0.001 mV | 0.45 us | 1.021 V, 0.40 us |

The currents come from transients, never from an operating point alone: the standby bench takes the worse of a transient from the standby operating point and the state that a transient from the active state reaches 200 us after pd rises. The average is 0.1 times the current awake plus 0.9 times the current asleep. The wake runs from pd falling until the conversion gain (IF over node) stays within 1 dB of its settled value, on the whole receiver started asleep with the coil's 1 uV emf and the LO running throughout; it is good to about 0.1 us. At ss_cold it is set by the mixer's bias charging its gate couplings from 0 V. The blanking switch works as before in standby: `make burst-standby` at ss_cold reads a blanked node peak of 112.9 mV with pd high against 112.0 mV awake (doc/modes.md). A planted fault, the cascodes' pull-down put on ib_cas in schematic and layout, lifts the node by 0.7 to 1.3 V in standby and fails standby_node_dc.

## Mode changes and crossings

doc/modes.md records `make wake` and `make sag` at every corner on the extracted core. After the rail comes up from 0 V, a pre-charge in the trim bank charges the off bits' mid-points while a hold keeps the node at the LNA's gate level: the LNA current is within 1% of its level 95 us (tt) to 515 us (ss_hot) after a 1 us ramp, with at most 15.7% of overshoot (ss_cold), where it took 0.85 to 3.8 ms without the pre-charge. A sag of the rail from 1.8 to 1.4 V and back in 1 us edges with the code held costs the core gain 0.8 to 1.0 dB at the low rail, 1.3 to 2.1 dB at its lowest window, and the gain is back within 1 dB as soon as the rail is.

doc/crossings.md records every bench at five corners where process, passives, supply and temperature cross (`make crossings`): every row is met there, after the LNA's loads were widened for the one crossing (ss with low resistors, 1.4 V, 85 C) where its cascode had left saturation.

## Model

model/kapnor.va holds one Verilog-A module per block (tank, blanking switch, LNA, gain stage, mixer, low-pass with buffer), each written as its equations, and model/kapnor_chain.spice wires them as the receiver, because OpenVAF takes no module instances. `make model` compiles it into build/model/kapnor.osdi. The model bench (scripts/model.py, a command bench of signoff/kapnor.toml) takes every parameter from a deck of one block alone at the corner it is given, biased by kapnor_bias, the core from its extraction: each stage's short-circuit transconductance, input, reverse and output admittances and current limit, the mixer's switch from its conversion with the bench LO, the low-pass's poly, shunt and followers. Each module carries its input admittance, so the model chain composes the loading itself. The model chain is then held against the transistor receiver three ways: at 123 MHz from the coil emf to the gain-stage output (row model_agreement, 0.002 to 0.101 dB in the run above), and at the IF, where no parameter was fitted, by a 3 us transient of each whole chain: the conversion gain from the coil emf to the IF (row model_if_gain, -0.05 to -0.17 dB) and the image response, 113 MHz in against 123 MHz (row model_image, -0.006 to -0.020 dB). The block decks take the mixer, the low-pass and the bias from their extractions as well. The planted fault tests/faults/gain_load_short.patch types the gain stage's loads at a third of their length: the core gain row fails, and the model's load resistance from the stage's deck alone falls from 1.185 to 0.627 kohm at tt with it (doc/datasheet.md, section Behavioural model).

## Devices

doc/devices.md sets the SKY130 1.8 V devices, at the bias the receiver gives them (`make devices`, schematic devices at every corner), beside the published design's 1.2 V devices. The L 0.15 um lvt input device runs at 1.53 uA/um with gm/Id 21.2 /V and a drain noise factor of 1.43 at tt, against the 1 that the published design assumed. With that, and with the image band that the mixer folds in (design review R4), the LNA runs 13.0 mS a side where the published one ran 6.3 mS.

## Model records

doc/model_records.md records `make records` of 2026-12-23, run while the mixer, low-pass and bias were still on their schematics and not rerun since they were drawn: the long records run on the Verilog-A model, with cards from the model bench's decks of each block alone at each corner (and from bench model_blocks over supply and temperature); each section says where the model and the transistors still differ. The tank rejects the 113 MHz image by 27.4 to 27.6 dB, and the model's image response at the IF is within 0.02 dB of the transistors'. Compression differs most: the model's LNA is linear (its short-circuit current does not compress), and its gain stage, whose limit is fitted with the output shorted, compresses more than the transistors' does in place, so the model puts the 1 dB point at 4.0 (ss_cold) to 6.2 mV (ff_hot) of node amplitude and reads 2.05 to 2.71 dB more compression at 48 mV; in place the transistors' LNA is within 0.5 dB of its small-signal gain there. Over supply and temperature the model's chain gain stays within 0.11 dB of the transistors' at every point. The model reads the blanked node peak at 0.30 to 0.90 times the transistors'; its blanking switch is one conductance taken at the node's DC level, so the transistor burst bench stays the figure for blanking.

## Commands

The main job, the whole receiver at typical with its conversion gain printed. On a fresh clone it first writes the netlists and draws the four drawn cells, then runs the chain bench once at tt, without the conversion-gain row's mismatch samples; it took 1 min 51 s of wall time on a fresh clone on 2026-12-23 with the core, mixer, low-pass and bias extracted (47.8 dB, 2.44 mA):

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

Every drawn cell's GDS (build/layout/CELL.gds for kapnor_core, kapnor_mixer, kapnor_lpf and kapnor_bias; needs Magic) and their flat extractions (build/extracted/CELL.spice), whose device names the headroom, LNA-noise and bias start-up benches read (tests/test_probes.py holds each name to its nets); `$PYTHON_EXE scripts/layout_png.py CELL` redraws a cell's picture in doc/:

    make layout
    make extract

The tests, as CI runs them (every configuration in signoff/ through `signoff run`, then the scripts' tests):

    make check

`signoff` is a required tool: it is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in signoff/pending, which CI prints. Other tools used: ngspice, xschem, Magic, OpenVAF, GNU make and Python 3 with NumPy and pytest (and matplotlib for `make plots`); the SKY130 kit is expected under $PDK_ROOT (default /opt/pdk).
