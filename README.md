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
| core_gain | at least 32 dB | 36.0 dB | tt, sample 8 of 10 |
| core_gain_corners (project) | at least 32 dB | 35.9 dB | ss_hot |
| gain_window | at most 3 dB | 1.38 dB | ff_hot |
| conv_gain | at least 34 dB | 47.5 dB | tt, sample 8 of 8 |
| conv_gain_corners (project) | at least 34 dB | 46.5 dB | ss_hot |
| function_tt | at least 34 dB | 48.5 dB | tt |
| supply_current | at most 5 mA | 2.47 mA | tt |
| node_loss | at least 40 kohm | 81.5 kohm | ss_hot |
| lna_noise | at most 3 nV/rtHz | 2.55 nV/rtHz | ff_hot |
| trim_tau | at most 1 ps | 0.54 ps | ss_cold |
| trim_bank | at least 200 kohm | 272.5 kohm | ff_hot |
| lna_cmfb_pm | at least 60 deg | 102.1 deg | ss_cold |
| mixer_cmfb_pm | at least 60 deg | 151.8 deg | ff_hot |
| bias_startup | at most 10 us | 0 us after the ramp's end | every corner |
| headroom (project) | at least 50 mV | 96.3 mV | ss_hot |
| headroom_mismatch (project) | at least 50 mV | 139.5 mV | tt, sample 1 of 10 |
| if_cm (project) | room at least 0 V | 0.19 V | ss_hot |
| core_input_lossy (project) | at least 0 uS | 0.91 uS | ss_hot |
| alpha_sag (project) | at least 140 | 148.9 | ss_hot |
| blank_peak (project) | at most 200 mV | 112 mV | ss_cold |
| blank_recovery (project) | at most 5 us | 0.16 us | tt |
| model_agreement | within 0.5 dB | 0.014 dB | ss_hot |

The locked core_gain and conv_gain rows take their mismatch samples at typical alone, so the project's rows marked "corners" hold the same limits at every corner. core_input_lossy holds the real part of the core's input admittance above zero from 1 MHz to 10 GHz, so the LNA's neutralisation (below) never turns into a negative resistance at the node. The IF-referred noise figure is an estimate from .noise (ngspice has no periodic noise analysis) with both sidebands folded, and reads 1.17 dB at ss_hot in the same run. Both configurations' planted faults are caught.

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

The LNA and gain stage are drawn as one cell, kapnor_core, by one Magic script, layout/kapnor_core.tcl, with the kit's device generators: the input pair as one diffusion of 80 two-finger units (A B B A ...) with a dummy finger at each end, contacted over the middle 40% of each finger's width; the cascodes beside it; the PMOS loads interdigitated in one n-well (4 fingers of 9 um a side); the gate-bias line as 8 separate res_high_po_0p35 bars a side (L 60 um each); the bleed, Rcf and gain-stage resistors; the AC-coupling, decoupling and neutralisation MIMs. The gain-stage outputs leave at the right edge, about 180 um from inp and inn at the left, and the extraction shows no capacitance between them.

![kapnor_core layout](doc/kapnor_core_layout.png)

The picture is generated by scripts/layout_png.py from the GDS that `make layout` writes.

`signoff run signoff/kapnor_core.toml` ends in SIGNOFF PASS: drc (the kit's KLayout deck and Magic's full rules) with no violation, lvs matched, pex, the planted layout fault caught by lvs, and the input noise of the drawn core alone with the mixer's input as its load:

| corner | input_noise, extracted (at most 3 nV/rtHz) | the same bench on the schematic |
|---|---|---|
| tt | 2.05 | 2.06 |
| ss_cold | 1.60 | 1.56 |
| ss_hot | 2.50 | 2.45 |
| ff_hot | 2.58 | 2.64 |

The extracted figures are from `signoff run signoff/kapnor_core.toml` of 2026-12-23 (46 devices and 11 ports matched, 642 fF of wiring, 17,126 um2); the schematic's from `signoff sim signoff/kapnor_core.toml core_noise --corner tt,ss_cold,ss_hot,ff_hot --schematic` of the same day.

## Mode changes and crossings

doc/modes.md records `make wake` and `make sag` at every corner on the extracted core. After the rail comes up from 0 V, a pre-charge in the trim bank charges the off bits' mid-points while a hold keeps the node at the LNA's gate level: the LNA current is within 1% of its level 95 us (tt) to 515 us (ss_hot) after a 1 us ramp, with at most 15.7% of overshoot (ss_cold), where it took 0.85 to 3.8 ms without the pre-charge. A sag of the rail from 1.8 to 1.4 V and back in 1 us edges with the code held costs the core gain 0.8 to 1.0 dB at the low rail, 1.3 to 2.1 dB at its lowest window, and the gain is back within 1 dB as soon as the rail is.

doc/crossings.md records every bench at five corners where process, passives, supply and temperature cross (`make crossings`): every row is met there, after the LNA's loads were widened for the one crossing (ss with low resistors, 1.4 V, 85 C) where its cascode had left saturation.

## Model

model/kapnor.va holds one Verilog-A module per block (tank, blanking switch, LNA, gain stage, mixer, low-pass with buffer), each written as its equations, and model/kapnor_chain.spice wires them as the receiver, because OpenVAF takes no module instances. `make model` compiles it into build/model/kapnor.osdi. The model bench (scripts/model.py, a command bench of signoff/kapnor.toml) runs block decks on the transistors at each corner, with the extracted core, to give the model its parameters, then runs the model chain and the transistor chain from the coil emf to the gain-stage output at 123 MHz. In the run above the two agree within 0.014 dB at every corner (row model_agreement). The planted fault tests/faults/gain_load_short.patch types the gain stage's loads at a third of their length: the core gain row fails, and the model's load resistance falls from 1.125 to 0.610 kohm at tt with it (doc/datasheet.md).

## Devices

doc/devices.md sets the SKY130 1.8 V devices, at the bias the receiver gives them (`make devices`, schematic devices at every corner), beside the published design's 1.2 V devices. The L 0.15 um lvt input device runs at 1.53 uA/um with gm/Id 21.2 /V and a drain noise factor of 1.43 at tt, against the 1 that the published design assumed. With that, and with the image band that the mixer folds in (design review R4), the LNA runs 13.0 mS a side where the published one ran 6.3 mS.

## Model records

doc/model_records.md records `make records` of 2026-12-23: the long records run on the Verilog-A model, with cards from the model bench's block runs at each corner. The tank rejects the 113 MHz image by 27.4 to 27.6 dB. The model puts the 1 dB compression point at 5.4 mV (ss_cold) to 10.5 mV (ff_hot) of differential node amplitude, where the transistors' large-signal runs place it between 1 and 7.9 mV at tt and ss_cold and between 7.9 and 47 mV at ss_hot and ff_hot. Over supply and temperature the model's chain gain stays within 0.02 dB of the transistors' at each process, and its core gain spreads by 1.30 to 1.38 dB, as the transistors' does. The model reads the blanked node peak at 0.30 to 0.90 times the transistors'. Its blanking switch is a conductance taken at the node's DC level, so the transistor burst bench stays the figure for blanking.

## Commands

The main job, the whole receiver at typical with its conversion gain printed:

    make chain

The blanked transmit burst at typical (54 mV of coil emf, tx_blank high, then released), printing the node's peak and the core gain's recovery:

    make burst

The mode changes at every corner (rail from 0 V in 1 us and 100 us; a sag from 1.8 to 1.4 V and back), recorded in doc/modes.md, and each block's bench at the five crossing corners, recorded in doc/crossings.md:

    make wake
    make sag
    make crossings

The datasheet's curves (doc/alpha.png, doc/nf.png, doc/core_gain_supply.png and doc/if_waveform.png), drawn by scripts/datasheet_plots.py from the runs of the benches in benches/datasheet.toml, two at a time, with the extracted core:

    make plots

The kit's devices at the bias the design gives them, at every corner, recorded in doc/devices.md:

    make devices

The long records on the model (compression, image rejection, IF spectrum, the blanked burst, gain over supply and temperature), recorded in doc/model_records.md; about 13 minutes on two cores. `make records-NAME` runs one of them (compression, image, spectrum, burst, gain) into build/records:

    make records

The behavioural model compiled by OpenVAF, and the model bench at one corner, printing the model's parameters and its chain gain beside the transistors':

    make model
    signoff sim signoff/kapnor.toml model --corner tt

The drawn core's GDS (build/layout/kapnor_core.gds; needs Magic) and its flat extraction (build/extracted/kapnor_core.spice), whose device names the headroom and LNA-noise benches read:

    make layout
    make extract

The tests, as CI runs them (every configuration in signoff/ through `signoff run`, then the scripts' tests):

    make check

`signoff` is a required tool: it is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in signoff/pending, which CI prints. Other tools used: ngspice, xschem, Magic, OpenVAF, GNU make and Python 3 with NumPy and pytest (and matplotlib for `make plots`); the SKY130 kit is expected under $PDK_ROOT (default /opt/pdk).
