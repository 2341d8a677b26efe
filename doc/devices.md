# Devices: from the published design's 1.2 V devices to SKY130's 1.8 V devices

Kapnor follows the receiver front end of "The Design Aspects of an Optically Powered CMOS Receiver Front-End for
Electrically Isolated Applications" (PhD thesis, chapter 3). That design ran its LNA, gain stage and mixer from
1.2 V on 1.2 V devices. We build the same architecture from SKY130's 1.8 V devices, on a rail that sags from 1.8 to
1.4 V. This note lists what the devices look like at the bias the receiver gives them, sets them beside the
published figures where the thesis gives any, and says what each difference changed in the design.

## How the device figures are made

`make devices` runs benches/devices.sp at the four signed-off corners (tt at 1.8 V and 27 C, ss_cold at 1.4 V and
-40 C, ss_hot at 1.4 V and 85 C, ff_hot at 1.8 V and 85 C, passives at their matching corner). The bench has no row
in signoff/kapnor.toml, so CI does not run it.

The deck takes its currents from the receiver's own bias cell (kapnor_bias) and rebuilds, at DC, the paths that set
each device's operating point: the LNA's replica and cascode level, one LNA half (input device, cascode, PMOS load,
bleed resistor and Rcf), and the gain stage with its tail. The sizes are those of netlist/kapnor_core.spice, and
tests/test_devices_deck.py fails if they drift apart. Each device is read in place for its current density, gm/Id,
gm/gds, Vds and Vdsat. A copy of it is then put on voltage sources at exactly those terminal levels, and read for

- Cgg, from the gate current at 123 MHz with every other terminal held, per um of total width
- fT, from the drain-to-gate current gain at 123 MHz
- gamma, the drain current noise over 4kT gm from ngspice's .noise (a 1 V/A probe reads the drain source's
  current), at 123 MHz and at 1 GHz
- the threshold by the gm-max method: a gate sweep at |Vds| = 50 mV with the body bias the device sees in the
  circuit, the tangent at the steepest point taken to zero current, less Vds / 2. Vov is Vgs less that threshold.

The deck also reads the MIM capacitor through 50 ohm at 123 MHz (two square units, which give the kit's area term
and edge bias) and the two poly resistors the design uses at two lengths each (which give the sheet resistance and
the two heads). Every figure below from this deck comes from the schematic devices of `make devices` on 2026-12-23.
The copies carry the in-place current to within 0.001%. Run the deck through signoff, whose .spiceinit sets
ngbehavior=hsa: plain ngspice without it read the input device's gamma as 1.51 at tt, not 1.43.

| device | role | size |
|---|---|---|
| nfet_01v8_lvt, L 0.15 um | LNA input, one side | W 400 um, 80 fingers |
| nfet_01v8_lvt, L 0.25 um | LNA cascode | W 100 um, 20 fingers |
| pfet_01v8_lvt, L 0.5 um | LNA load | W 36 um, 4 fingers |
| nfet_01v8, L 0.5 um | gain-stage tail | W 42 um, 10 fingers |
| nfet_01v8, L 0.15 um | the input device in regular Vt, for comparison only | W 400 um, 80 fingers |

## Results

Figures are given as tt, then the range over the four corners.

| figure | LNA input | LNA cascode | LNA load (magnitudes) | gain-stage tail |
|---|---|---|---|---|
| current density | 1.53 uA/um (1.08 to 1.85) | 6.13 uA/um (4.30 to 7.40) | 8.29 uA/um (3.57 to 11.50) | 8.99 uA/um (6.15 to 12.50) |
| threshold, gm-max at 50 mV | 0.622 V (0.561 to 0.696) | 0.610 V (0.567 to 0.667) | 0.549 V (0.428 to 0.715) | 0.633 V (0.579 to 0.701) |
| Vgs | 0.598 V (0.525 to 0.675) | 0.683 V (0.656 to 0.718) | 0.790 V (0.727 to 0.834) | 0.812 V (0.810 to 0.823) |
| Vov | -0.024 V (-0.036 to -0.021) | 0.073 V (0.051 to 0.094) | 0.241 V (0.118 to 0.299) | 0.179 V (0.122 to 0.237) |
| Vds, Vdsat | 0.220 V, 0.064 V | 0.790 V, 0.097 V | 0.790 V, 0.330 V | 0.328 V, 0.165 V |
| gm/Id | 21.2 /V (18.0 to 26.5) | 15.8 /V (13.7 to 19.5) | 5.3 /V (4.0 to 9.3) | 9.5 /V (7.4 to 12.8) |
| gm/gds | 13.2 (12.2 to 14.0) | 52 (34 to 52) | 20.7 (15.5 to 24.4) | 34 (21 to 35) |
| Cgg | 1.13 fF/um (1.11 to 1.13) | 1.67 fF/um (1.65 to 1.69) | 2.81 fF/um (2.18 to 2.95) | 3.21 fF/um (3.18 to 3.28) |
| fT | 4.55 GHz (3.81 to 4.66) | 9.07 GHz (7.74 to 9.47) | 2.44 GHz (2.25 to 2.44) | 4.18 GHz (3.56 to 4.54) |
| gamma at 123 MHz | 1.43 (1.34 to 1.53) | 1.55 (1.44 to 1.73) | 0.90 (0.85 to 0.92) | 2.28 (2.13 to 2.38) |
| gamma at 1 GHz | 1.43 (1.34 to 1.53) | 1.55 (1.44 to 1.73) | 0.88 (0.83 to 0.91) | 1.97 (1.82 to 2.06) |

The LNA's two input devices carry 1.23 mA together at tt (0.86 mA at ss_cold, 1.17 mA at ss_hot, 1.48 mA at
ff_hot), and the gain-stage tail 0.38 mA. The input devices sit about 25 mV below their gm-max threshold, in moderate
inversion. Note that the threshold is taken at 50 mV of Vds, not at the 0.15 to 0.30 V the drain sits at in the
circuit. The tail still shows 1/f noise at 123 MHz (2.28 against 1.97 at 1 GHz), the LNA's load about 2% of it, and
the input device and cascode none.

| passive | tt | ss_cold, ss_hot (high) | ff_hot (low) |
|---|---|---|---|
| cap_mim_m3_1, area term | 2.00 fF/um2 | 2.23 fF/um2 | 1.78 fF/um2 |
| cap_mim_m3_1, edge bias on W and L | 0.150 um | 0.245 um | 0.055 um |
| trim unit, 14.86 um square | 2.04 fF/um2 | 2.30 fF/um2 | 1.79 fF/um2 |
| Cfix unit, 28.77 um square | 2.02 fF/um2 | 2.27 fF/um2 | 1.79 fF/um2 |
| res_high_po_0p35, sheet | 348 ohm/sq | 373, 396 ohm/sq | 317 ohm/sq |
| res_high_po_0p35, both heads | 963 ohm | 1052, 1069 ohm | 867 ohm |
| res_high_po_0p35, one gate-line bar (L 60 um) | 60.7 kohm | 64.9, 69.0 kohm | 55.3 kohm |
| res_high_po_1p41, sheet | 325 ohm/sq | 356, 379 ohm/sq | 288 ohm/sq |
| res_high_po_1p41, both heads | 278 ohm | 309, 313 ohm | 245 ohm |

## What moving to 1.8 V devices changed

The published figures are from the thesis named above, by section. The thesis gives each at one condition, with no
process corner. Ours name their run: `make devices` (2026-12-23, schematic devices, this note), `signoff run
signoff/kapnor.toml` (2026-12-23, kapnor_core extracted and every other block schematic, the README's table) and
`signoff run signoff/kapnor_core.toml` (2026-12-23, the drawn core extracted).

| quantity | published design (1.2 V devices) | this design (SKY130 1.8 V devices) | what it changed |
|---|---|---|---|
| supply | 1.2 V, and under optical power the rail fell from 1.35 to 1.15 V (section 3.5) | 1.4 to 1.8 V, the specification's range. 1.8 V is these devices' nominal supply | every row is held at 1.4 V (ss corners) and at 1.8 V (tt, ff_hot). The bias is constant-gm, so each gain is a ratio of poly resistors across the range |
| thresholds | not given | gm-max at 50 mV, from ff_hot to ss_cold: lvt NMOS L 0.15 um 0.56 to 0.70 V, lvt PMOS L 0.5 um 0.43 to 0.72 V, regular NMOS L 0.5 um 0.58 to 0.70 V, regular NMOS L 0.15 um 0.67 to 0.77 V (`make devices`) | not compared. The thresholds set the headroom below |
| headroom | the mixer's LO switch gates sit at 0.8 V so that its RF pair stays saturated at 1.2 V (section 3.4) | least Vds - Vdsat 96.3 mV at ss_hot, at the gain-stage tail (`signoff run`). The LNA stack at 1.4 V takes 0.15, 0.42 and 0.83 V (input, cascode, load) at ss_cold and 0.22, 0.37 and 0.81 V at ss_hot (`make devices`) | the LNA's PMOS load is diode-connected for the common mode, so its Vsg sets the output level. The loads are lvt and carry about half the current, with poly bleed resistors carrying the rest. The review found that regular PMOS loads would take 1.3 to 1.45 V of Vsg at ss, -40 C (Design review, R2) |
| input device | not given | lvt, L 0.15 um, the kit's shortest. At the same current and Vds the regular-Vt device needs 71 (ss_cold) to 98 mV (ff_hot) more Vgs, 0.685 against 0.598 V at tt, and gives 6 to 12% less gm/Id, 19.4 against 21.2 /V at tt (`make devices`) | the input gates set the resonant node's DC level (0.52 to 0.67 V with lvt). The blanking switch's gate drive (Design review, R13) and the trim bank's off level (R12) must both clear that level at 1.4 V |
| gm/Id of the input device | at least 12.6 /V, from gm1 6.3 mS a side within a 1 mA LNA budget (section 3.3.2) | 21.2 /V at 1.53 uA/um at tt, 18.0 to 26.5 /V over the corners (`make devices`) | the published figures bound its gm/Id from below only, so we cannot say which device gives more gm for its current. At our density 6.3 mS would take 0.30 mA a side, within the published budget. We run 0.61 mA a side for 13.0 mS, because of the noise factor below and the image band that the mixer folds in (Design review, R4) |
| drain noise factor gamma | taken as 1 for the short devices, about 1.5 times the long-channel 2/3 (sections 3.3.1 and 3.3.2) | 1.43 at tt and 1.34 to 1.53 over the corners for the input device at 123 MHz (`make devices`) | the input pair is 400 um wide for 13.0 mS a side. doc/failures.md records 2.5 nV/rtHz with 10.6 mS a side, before the pair was widened |
| LNA input noise | 1.9 nV/rtHz, worked out from the measured 7.3 dB against 50 ohm (section 3.3.2.2) | 2.05 nV/rtHz at tt and 1.60 to 2.58 over the corners, the drawn core's input_noise (`signoff run signoff/kapnor_core.toml`). lna_noise reads 2.55 nV/rtHz at worst (ff_hot, `signoff run`) | ours are simulated and the published figure is measured. Both are the LNA's differential input noise, held here to the specification's 3 nV/rtHz |
| intrinsic gain | not given. The LNA's output resistance is quoted as about 3.5 kohm (section 3.3.2) | gm/gds 12.2 to 14.0 for the L 0.15 um input device and 34 to 52 for the L 0.25 um cascode (`make devices`) | the LNA has a cascode, so its gain is set by poly and not by the input device's output resistance (doc/failures.md, LNA gain 14 instead of 20) |
| gate capacitance | not given per device. The LNA's input impedance is 1345 - j4445 ohm at 123 MHz, Miller effect included (section 3.3.2) | 1.13 fF/um for the input device, 451 fF a side at tt (`make devices`) | not compared. The pair's capacitance is part of the 51.5 pF that resonates the coil, and its loss counts in the node-loss row |
| MIM capacitance | not given | 2.00 fF/um2 at tt, 2.23 at cap high and 1.78 at cap low. The trim unit moves by +12.9% and -12.2% between the cap corners (`make devices`) | the specification's 6-bit bank spans 8% each way and cannot re-centre that spread, so the bank has a seventh bit (Design review, R1). Its 254 units of 14.86 um square take about 56,100 um2, over three times the drawn core's 17,126 um2 |
| poly resistors | Rcf 10 kohm (section 3.3.2), sheet not given | res_high_po_0p35 at 348 ohm/sq and res_high_po_1p41 at 325 ohm/sq at tt, 7 to 17% higher at the ss corners and 9 to 11% lower at ff_hot (`make devices`) | Rcf (0p35, L 9.08 um) is 10.0 kohm at tt. The LNA's gate bias is a line of 8 bars of 60.7 kohm at tt, 485 kohm a side, because pseudo-resistors could not hold the node (Design review, R10 and R19) |
| supply current | 1.65 mA for the whole front end at 1.2 V, or 1.98 mW (section 3.5), and 1.4 mA for its LNA and gain stage alone (section 3.3.2.2) | 2.47 mA at tt, or 4.45 mW at 1.8 V (`signoff run`, the chain bench). The LNA takes 1.23 mA and the gain-stage tail 0.38 mA at tt (`make devices`) | within the specification's 5 mA. The LNA and gain stage take about 1.6 mA against the published 1.4 mA, for twice the gm. The other 0.86 mA or so goes to the mixer, the IF followers and the bias, where the published mixer was budgeted 0.25 mA (section 3.4) |

## What was not compared

The thesis gives no thresholds, intrinsic gain, fT, gate capacitance per width, MIM density or poly sheet resistance
for its devices, and gives them at no process corner or temperature, so those rows hold our figures alone. Its
gm/Id is a bound worked out from its gm1 and the LNA's current budget, not a figure it states. Its gamma is the value
it assumed in its noise equations, not one it measured. Its LNA noise comes from a measurement and ours from
simulation with the kit's models, and no silicon was measured here. The supply figures compare nominal rails, not the
devices' limits. We did not characterise input devices longer than L 0.15 um, the regular-Vt PMOS, or mismatch of
any device in this bench.
