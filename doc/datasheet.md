# Kapnor receive front end

Kapnor is the receive front end of an optically powered catheter-tracking chip that sits inside a 2.9 T MRI bore, built on SKY130 with its 1.8 V devices. It takes the 123 MHz signal of a small tracking coil, amplifies it with a noise figure well under 1.5 dB against the coil's own resistance, mixes it down to 5 MHz with an external LO at 118 MHz and buffers the IF for an LED uplink. It runs from a photodiode-fed rail that can sag anywhere between 1.4 and 1.8 V.

The coil is resonated on chip. A 51.5 pF MIM capacitor with a trim bank tunes the coil's 32.5 nH to 123 MHz, and the tank's passive gain (alpha, about 150) lifts the coil's signal and its noise together above the amplifier's noise. This is noise matching to a 0.158 ohm source, not 50 ohm matching, so the chip's input stays a high impedance and every parallel loss at the node costs noise figure (4.0 kohm over Rx of noise factor).

## Block diagram

```
 coil: emf - 32.5 nH - 0.158 ohm -+- inp -+------+-------+-------+--> LNA --AC--> gain --AC--+
                                  |       | Cfix | trim  | blank |   (kapnor_core, drawn)     |
                                  +- inn -+      | 7 bit | clamp +-->                         v
 LO 118 MHz, 50 ohm a side ---- lop/lon --AC---------------------------------------------> mixer
                                                                                  5 MHz IF |
                                  ifp/ifn <-- followers <--AC-- RC low-pass <--------------+
 bias: constant-gm with start-up --> every block's currents, cascode and common-mode levels
```

| block | cell | what it is |
|---|---|---|
| tank | kapnor_tank | Cfix, two MIM halves fed from both ends |
| trim bank | kapnor_trim | 7-bit binary MIM bank with lvt NMOS switches, 0.129 pF steps (0.25% of C) |
| blanking | kapnor_blank | lvt NMOS across the node driven by tx_blank, with anti-parallel clamps |
| LNA and gain stage | kapnor_core | pseudo-differential common-source LNA with cascodes, PMOS and poly loads, resistive common-mode feedback and cross-coupled neutralisation; resistively loaded differential pair. Drawn as one cell |
| mixer | kapnor_mixer | Gilbert cell with an AC-coupled RF pair, lvt LO quad, PMOS loads and its own common-mode feedback |
| low-pass and buffer | kapnor_lpf | series poly R and MIM shunt C, AC-coupled into lvt source followers |
| bias | kapnor_bias | constant-gm (beta multiplier with a poly resistor) with a start-up device; its outputs for the gain stage, mixer, followers and oscillator are cut in standby |
| oscillator | kapnor_osc | negative conductance across the node while osc_en is high, with its own amplitude loop and start kick, for the trim calibration |

## Ports

The top cell is kapnor_rx (netlist/kapnor_rx.spice).

| port | direction | description |
|---|---|---|
| inp, inn | analog in | coil terminals, the resonant node. Their DC level is the LNA's gate level (0.52 to 0.67 V) through an on-chip poly bias line; the coil ties them together at DC |
| lop, lon | analog in | LO, a 118 MHz sine, AC-coupled on chip. Characterised at 0.4 V peak a side from 50 ohm |
| ifp, ifn | analog out | buffered IF, differential, for the LED driver. Characterised into 1 pF a side |
| trim0 to trim6 | digital in | tank trim code, binary, 0 V or VDD. Bit 6 (8.2 pF) re-centres the capacitor corners, bits 0 to 5 are the 0.25% steps |
| tx_blank | digital in | high during the scanner's transmit pulse. Shorts the tank while the node keeps its DC level |
| pd | digital in | high for standby, 0 V or VDD. The node, the LNA's gates and the trim bank's off level keep their DC, and the rest of the receiver is off (section Standby) |
| cal | digital in | high to calibrate the trim code: turns on the LO squarer and the IF slicer (section Self-tuning trim) |
| busy | digital in | from the calibration logic: keeps the LO squarer running after cal falls until the logic is idle |
| osc_en | digital in | from the calibration logic: turns on the oscillator across the node |
| clk_lo | digital out | the LO squared, 0 V or VDD, while cal or busy is high; low otherwise |
| clk_if | digital out | the IF sliced, 0 V or VDD, while cal is high; low otherwise; at ff_hot, with the oscillator running, clk_if carries a short runt at most IF transitions |
| ready | digital out | high once the trim bank's power-up hold has let go of the node |
| vdd, vss | supply | 1.4 to 1.8 V |

The trim code is found by maximising the response at 123 MHz. In simulation the code that does so lands near 52 at tt, 8 to 12 at ss with high capacitors and 105 at ff with low capacitors. The code that maximises the response moves with temperature as well as with the capacitor corner (12 at ss_cold, 8 at ss_hot), so it is found at the operating temperature and found again when that moves. A code found at 27 C and held to -40 C or 85 C fails the alpha row. It needs no refresh when the rail sags (the alpha_sag row below).

## Operating conditions

| condition | value |
|---|---|
| supply | 1.4 to 1.8 V, typical 1.8 V |
| temperature | -40 to 85 C, typical 27 C |
| coil | 32.5 nH in series with 0.158 ohm (Q 159), noise taken at 300 K |
| LO | 118 MHz, 0.4 V peak a side behind 50 ohm |
| IF load | 1 pF a side |
| signal | 1 uV of coil emf for tracking; up to 54 mV of emf while tx_blank is high |

The corners below are those of the locked limits: tt (1.8 V, 27 C), ss_cold (1.4 V, -40 C), ss_hot (1.4 V, 85 C) and ff_hot (1.8 V, 85 C), with resistors and capacitors at the matching corner (high at ss, low at ff).

## Performance

Every figure in this table comes from one run of `signoff run signoff/kapnor.toml` on 2026-12-23, which ends SIGNOFF PASS. In every bench of that run the LNA and gain stage (kapnor_core), the mixer (kapnor_mixer), the low-pass with its followers (kapnor_lpf) and the bias (kapnor_bias) are simulated from the extractions of their drawn layouts, and the tank, the trim bank and the blanking switch from their schematics (section Layout says why). So "extracted" below means that netlist, and "schematic" marks a figure that belongs to a block that is not drawn. model_agreement, model_if_gain and model_image compare the Verilog-A model with that same netlist. Rows with mismatch samples take them at tt with fixed seeds. The rows marked "project" are the project's own, added by its design review; the others are the specification's.

| row | limit | worst | corner | netlist |
|---|---|---|---|---|
| noise figure against the coil at 123 MHz | at most 1.5 dB | 0.70 dB | ss_hot | extracted core |
| noise figure at typical (stretch) | at most 0.9 dB | 0.42 dB | tt | extracted core |
| alpha at 123 MHz | at least 140 | 149.9 | ss_hot | extracted core |
| core gain, node to gain-stage output, 123 MHz | at least 32 dB | 35.6 dB | tt, sample 9 of 10 | extracted core, mixer |
| core gain at every corner | at least 32 dB | 35.8 dB | ss_hot | extracted core, mixer |
| core gain window over supply and temperature | at most 3 dB | 1.39 dB | ff_hot | extracted core |
| conversion gain, node to IF, 2 us transient | at least 34 dB | 46.8 dB | tt, sample 1 of 8 | whole receiver, four cells extracted |
| conversion gain at every corner | at least 34 dB | 45.8 dB | ss_hot | whole receiver, four cells extracted |
| the whole circuit downconverts at typical | at least 34 dB | 47.8 dB | tt | whole receiver, four cells extracted |
| supply current at typical | at most 5 mA | 2.44 mA | tt | whole receiver, four cells extracted |
| node loss Rx | at least 40 kohm | 81.5 kohm | ss_hot | extracted core |
| LNA input noise | at most 3 nV/rtHz | 2.55 nV/rtHz | ff_hot | extracted core (10 uA bench bias sources in place of kapnor_bias) |
| trim switch R_on C, 1.4 V, cold, slow | at most 1 ps | 0.54 ps | ss_cold | schematic trim bank |
| trim bank at the trimmed code | at least 200 kohm | 272.4 kohm | ff_hot | schematic trim bank |
| LNA common-mode loop phase margin | at least 60 deg | 101.9 deg | ss_cold | extracted core |
| mixer common-mode loop phase margin | at least 60 deg | 77.9 deg (a) | ff_hot | extracted mixer |
| bias start-up after a 10 us ramp | at most 10 us | 0 us | every corner | extracted bias |
| model chain gain less the transistors' | within 0.5 dB | 0.101 dB | ss_hot | model against the extracted cells |
| model conversion gain, coil emf to IF, less the transistors' (project) | within 1 dB | -0.17 dB | ff_hot | model against the extracted cells |
| model image response at the IF less the transistors' (project) | within 1 dB | -0.020 dB | ff_hot | model against the extracted cells |
| headroom, least Vds - Vdsat (project) | at least 50 mV | 96.0 mV | ss_hot | four cells extracted |
| headroom over mismatch (project) | at least 50 mV | 125.2 mV | tt, sample 3 of 10 | four cells extracted |
| IF common mode room inside 0.4 V to VDD - 0.4 V (project) | at least 0 V | 0.20 V | ss_hot | extracted followers |
| core input stays lossy, 1 MHz to 10 GHz (project) | at least 0 uS | 0.91 uS | ss_hot | extracted core |
| alpha with the code held through a sag (project) | at least 140 | 148.9 | ss_hot | extracted core |
| node peak while blanked, 54 mV emf (project) | at most 200 mV | 112 mV | ss_cold | extracted core |
| recovery after a 1.5 us blank, within 1 dB of the gain 5.5 us after release (project) | at most 5 us | 0.16 us | tt | extracted core |
| supply current in standby (project) | at most 100 uA | 86.1 uA | ff_hot | whole receiver, four cells extracted |
| node DC in standby less awake (project) | at most 10 mV | 0.008 mV | ss_hot | whole receiver, four cells extracted |
| wake from standby to the conversion gain within 1 dB (project) | at most 5 us | 1.0 us | ss_cold | whole receiver, four cells extracted |

After a longer blank the core gain comes back slowly, because the blanking switch's channel charge moves the node's common mode, which returns through the gate-bias lines over tens of microseconds. After a blank of a few microseconds or more the gain is still more than 1 dB below its undisturbed value 5 us after tx_blank falls, so the row fails there.

The same run at each corner:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| trim code | 52 | 12 | 8 | 105 |
| noise figure (dB) | 0.42 | 0.37 | 0.70 | 0.47 |
| alpha | 152.2 | 151.1 | 149.9 | 152.9 |
| node loss Rx (kohm) | 105.8 | 103.1 | 81.5 | 108.1 |
| core gain (dB) | 37.0 | 36.1 | 35.8 | 36.0 |
| conversion gain, node to IF (dB) | 47.8 | 45.9 | 45.8 | 46.7 |
| supply current (mA) | 2.44 | 1.57 | 2.19 | 3.31 |
| supply current in standby (uA) | 58.9 | 36.9 | 50.2 | 86.1 |
| wake from standby (us) | 0.68 | 1.0 | 0.8 | 0.45 |
| LNA input noise (nV/rtHz) (10 uA bench bias sources in place of kapnor_bias) | 2.04 | 1.59 | 2.48 | 2.55 |
| headroom (mV) | 156.0 | 100.8 | 96.0 | 207.2 |
| mixer common-mode phase margin (deg) (a) | 87.5 | 99.8 | 95.3 | 77.9 |
| model chain gain less the transistors' (dB) | 0.002 | 0.015 | 0.101 | 0.064 |
| model IF gain less the transistors' (dB) | -0.143 | -0.099 | -0.051 | -0.168 |
| model image response less the transistors' (dB) | -0.011 | -0.006 | -0.012 | -0.020 |

(a) The mixer's common-mode margins in both tables are from `signoff sim signoff/kapnor.toml mixer_cmfb --corner tt,ss_cold,ss_hot,ff_hot --samples 0` of 2026-12-24, on the same netlists, with bench bias sources of 10 uA (ib_mix, ib_lpf) and the low-pass extracted behind the mixer.

The noise figure is from .noise, from the coil's emf to the gain-stage output. The IF-referred figure, with both sidebands folded by the mixer, is an estimate from .noise too (ngspice has no periodic noise analysis) and reads 0.73 dB at tt and 1.17 dB at worst (ss_hot) in the same run. The drawn core alone, signed off by `signoff run signoff/kapnor_core.toml` on 2026-12-23 (SIGNOFF PASS: no DRC violation, LVS matched with 48 devices and 12 ports, 655 fF of extracted wiring in 17,263 um2), has an input noise of 2.05 nV/rtHz at tt and 2.58 nV/rtHz at worst (ff_hot; 10 uA bench bias sources in place of kapnor_bias), loaded by the mixer's own netlist with the low-pass and IF load behind it. Each other drawn cell signs off the same way (section Layout).

## IF response

The IF path from the mixer's output current to ifp/ifn is a band-pass: the low-pass's RC with the mixer's output resistance sets its upper corner, and the followers' AC coupling a lower one at 259 to 410 kHz. The bench if_corner (`make ifcorner`, 2026-12-23, core, mixer, low-pass and bias extracted) steers the LO with a floating 0.8 V across the quad's gates, drives an AC current into the mixer's outputs and sweeps to ifp/ifn with the IF load. Both figures are taken against the pass band's peak (at 1.5 to 2.5 MHz), because a 1 MHz reference would sit on the coupling's skirt.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| upper -3 dB corner (MHz) | 11.16 | 9.09 | 8.85 | 14.45 |
| droop at 5 MHz (dB) | 0.64 | 1.02 | 1.08 | 0.33 |
| lower -3 dB corner (kHz) | 302 | 253 | 238 | 373 |

The corner follows the poly resistors and MIMs of the low-pass and the mixer's output resistance across the corners, so it is lowest at ss with high resistors and capacitors. The in-band droop at 5 MHz is 0.33 to 1.08 dB; the conversion-gain rows include it. With the mixer, low-pass and bias on their schematics (the same bench, earlier that day) the upper corner was 11.79 / 9.55 / 9.29 / 15.34 MHz and the droop 0.56 / 0.91 / 0.97 / 0.27 dB: the extraction adds about 176 fF from each pole node to vss and 84 fF to the follower gate, Magic's overlap of the MIM top-plate contact's metal 4 over the bottom plate's metal 3 beside the MIM's own model, which looks like the MIM counted twice and was not tested further.

## Standby

A tracking sequence listens for a few milliseconds in each repetition. Between those windows pd is taken high and the receiver sleeps, so that the optical link carries the average current and not the peak.

| in standby | stays on | turned off |
|---|---|---|
| bias | constant-gm core and start-up; ib_lna and ib_cas with the LNA's replica; ib_trim | the outputs for the gain stage, the mixer and the followers, each cut by a series switch and held at vss |
| LNA | gate bias, replica and its cascode | the main cascodes' gates, pulled to vss on a net of their own |
| gain stage, mixer, followers | the mixer's output common mode, held at its reference | tails and mirrors |
| blanking | works from vdd as awake, with the node at its usual DC | |

Figures from the sign-off run of 2026-12-23 with the core, mixer, low-pass and bias extracted (tank, trim bank and blanking switch from their schematics):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| supply current asleep (uA) | 58.9 | 36.9 | 50.2 | 86.1 |
| supply current awake, LO off (mA) | 2.41 | 1.54 | 2.16 | 3.29 |
| average at a 10% duty cycle (uA) | 294 | 188 | 262 | 406 |
| node DC asleep less awake (mV) | 0.006 | 0.007 | 0.008 | 0.001 |
| wake, pd falling to the conversion gain within 1 dB (us) | 0.68 | 1.0 | 0.8 | 0.45 |
| conversion gain once awake (dB) | 48.0 | 46.0 | 46.0 | 46.9 |
| IF common mode on wake, lowest (V) | 1.010 | 0.558 | 0.593 | 1.021 |
| IF common mode within 20 mV of its level after (us) | 0.91 | 0.91 | 0.87 | 0.40 |
| IF amplitude asleep, 1 uV emf (nV) | 39.8 | 5.0 | 29.0 | 79.1 |

The IF left asleep was 0.7 to 1.7 pV with the mixer, low-pass and bias on their schematics; with them extracted it is 5 to 79 nV, still more than 100 dB under the IF awake (35.7 mV peak at tt in the chain bench). Why the extraction lets so much more through was not traced.

The currents come from transients. The standby figure is the worse of a transient from the standby operating point and the state that a transient from the active state reaches 200 us after pd rises. The average at a 10% duty cycle is 0.1 times the current awake plus 0.9 times the current asleep. The wake is measured on the whole receiver started asleep, with 1 uV of coil emf and the LO running throughout, in windows of one IF period, so it is good to about 0.1 us. For the first 16 to 30 ns after pd falls the IF common mode still sits at the followers' own standby level, above VDD - 0.4 V, until their sinks turn on.

The blanking switch works in standby as awake: `make burst-standby` (2026-12-23, ss_cold, extracted core) reads a blanked node peak of 112.9 mV with pd high against 112.0 mV awake, under the 200 mV of the blank_peak row. The core's recovery figure means nothing asleep, since the core carries no current.

## Oscillator for the trim calibration

kapnor_osc puts a negative conductance across inp and inn while osc_en is high, so that the tank oscillates at its own resonance and the calibration can count it through the mixer. It is an lvt NMOS pair whose gates sit on the node and whose drains reach the opposite side through 3.9 pF MIM couplings, so it draws no DC from the node. The drains are fed by PMOS loads whose common mode a small loop holds at the node's own common mode, so the node's level does not move when the oscillator starts. The pair's tail works in triode (the node's DC, the LNA's gate level, leaves it only about 50 mV), and an amplitude loop sets its gate: two small rectifiers on the node, referred to a copy of the node's common mode without the swing, take current from the tail's reference as the swing grows. While osc_en is low, ib_osc is cut in the oscillator, every mirror is held off and a small switch across each coupling holds its drain at the node's DC, so no charge moves into the node at enable and the node sees nearly the same capacitance both ways. A one-shot of about 10 ns pulls one drain to vss at enable, which kicks the node differentially: a transient has no noise to start from, and the node is symmetric (design review R36). A second one of about 0.3 us ties the rectifiers' reference gate to inp while the oscillator's bias settles, so that its channel does not lift that floating gate. The bias gives ib_osc as a seventh 10 uA output, cut with pd.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| code of the alpha search | 52 | 12 | 8 | 105 |
| node's AC resonance with the coil, oscillator off (MHz) | 122.937 | 123.062 | 123.054 | 122.993 |
| oscillation, zero crossings over the last 1 us of 2.6 us (MHz) | 122.916 | 123.022 | 123.015 | 122.984 |
| pull (LSB, 0.125% of f; the osc_pull_lsb row takes its magnitude, at most 0.3) | -0.137 | -0.260 | -0.252 | -0.060 |
| largest differential peak after enable (mV, at most 300) | 192.9 | 106.6 | 168.3 | 208.6 |
| settled differential peak (mV) | 189.2 | 106.5 | 166.2 | 185.7 |
| node's common mode running less off (mV, magnitude, at most 10) | 0.087 | 0.831 | 0.356 | 0.075 |
| start-up, osc_en to 90% of the settled peak (us) | 0.62 | 0.85 | 0.97 | 0.60 |
| kick, largest peak in the first 60 ns (mV) | 20.5 | 24.8 | 21.7 | 16.3 |
| node without the coil at 123 MHz, off: C (pF), G (uS) | 51.569, 9.58 | 51.463, 9.66 | 51.473, 12.20 | 51.526, 9.69 |
| the same on, at full tail current: C (pF), G (uS) | 51.555, -840 | 51.469, -730 | 51.483, -596 | 51.496, -810 |
| trapezoidal rule's own pull at the 25 ps step (LSB, included above) | -0.025 | -0.025 | -0.025 | -0.025 |
| the oscillator alone on a lumped node (bench osc_cell): largest peak, settled peak (mV, the osc_cell_swing_mv row at most 300) | 192.0, 188.2 | 98.0, 98.0 | 170.9, 168.6 | 208.1, 185.3 |
| the same: start-up (us) | 0.62 | 0.91 | 0.96 | 0.60 |

The receiver's figures are from the osc bench of 2026-12-24, at tt from `signoff sim signoff/kapnor.toml osc --corner tt` and at the other corners from `signoff run signoff/kapnor.toml` on a clean clone, the oscillator from its schematic and the core, mixer, low-pass and bias extracted. The last two rows are from `signoff sim signoff/kapnor.toml osc_cell --corner tt,ss_cold,ss_hot,ff_hot` of the same day, at a 50 ps step (the trapezoidal rule's pull of the frequency is 0.10 LSB there; the swing and start-up are what these rows read): the oscillator from its schematic and the bias extracted, on a node of fixed elements (the coil, 36.3 pF across and 30 pF a side, 118 kohm across, and the LNA's replica and gate-bias lines for its level), which puts its resonance within 0.05 MHz of 123 MHz at every corner and its loss within 0.4 uS of the receiver node's at tt, ss_cold and ff_hot, 2.8 uS below it at ss_hot. The cell bench runs in about a minute a corner, where the osc bench takes about half an hour; the oscillator's planted fault (its tail reference typed with ten times its units) is judged there, and reads 868 to 1474 mV on it, 769 mV at ss_cold on the osc bench. With the oscillator on at full current the node's conductance is -596 uS at ss_hot, its weakest corner, against a loss of about 262 uS with the coil (the coil's 250 uS and the node's 12.2 uS), so the oscillator has 2.3 times the loss to start with. Off, it costs the node 0.16 uS at tt and 0.015 uS at ss_hot (alpha bench, g_osc_us), and 0.18 pF differential, which Cfix gives up so that the codes stay where they were.

## Curves

The curves are drawn by scripts/datasheet_plots.py from the runs of `make plots` on 2026-12-23, rerun after standby was built, (benches/datasheet.toml), with the extracted core and every other block from its schematic; they were not rerun once the mixer, low-pass and bias were drawn, which moved the conversion gain at tt from 48.4 to 47.8 dB and the other plotted figures by under 0.1%.

![alpha and node phase against frequency](alpha.png)

After trim, alpha peaks at 123.0 to 123.1 MHz at every corner, between 151.0 and 152.9, with a 3 dB bandwidth of 0.81 to 0.82 MHz.

![noise figure against frequency](nf.png)

The noise figure against the coil's resistance is lowest at the trimmed frequency and climbs above 20 dB at 100 and 145 MHz, where the tank no longer lifts the coil's noise above the amplifier's.

![core gain across supply and temperature](core_gain_supply.png)

The core gain, trimmed again at every point, spreads by 1.30 dB (tt), 1.33 dB (ss) and 1.39 dB (ff) over 1.4 to 1.8 V and -40 to 85 C. It is lowest at 1.4 V. The locked gain_window row holds the code found at each corner instead and reads the same windows.

![IF output](if_waveform.png)

The whole receiver at tt with 1 uV of coil emf gives 38.4 mV peak of differential IF at 5 MHz, once the tank has rung up (2Q/omega0 is about 0.4 us), a conversion gain of 48.4 dB from the node.

## Layout

Four cells are drawn, each by one Magic script (layout/CELL.tcl) with the kit's device generators, and each signs off alone in its own configuration: drc (the kit's KLayout deck and Magic's full rules) with no violation, lvs matched, pex, and one locked row at every corner with the cell extracted. Figures from `signoff run signoff/CELL.toml` of 2026-12-23, each SIGNOFF PASS:

| cell | area (um2) | extracted wiring (fF) | its row, tt / ss_cold / ss_hot / ff_hot |
|---|---|---|---|
| kapnor_core (LNA and gain stage) | 17,263 | 655 | input noise 2.05 / 1.60 / 2.50 / 2.58 nV/rtHz, at most 3 (10 uA bench bias sources in place of kapnor_bias) |
| kapnor_mixer | 6,870 | 479 | CMFB phase margin 86.1 / 98.6 / 94.1 / 76.4 deg, at least 60 (`signoff sim signoff/kapnor_mixer.toml mixer_cmfb --corner tt,ss_cold,ss_hot,ff_hot --samples 0` of 2026-12-24, the low-pass from its netlist) |
| kapnor_lpf (low-pass and followers) | 13,774 | 733 | conversion gain 48.26 / 46.88 / 46.67 / 46.81 dB, at least 34 (whole receiver, this cell extracted, the others from their netlists) |
| kapnor_bias | 4,164 | 377 | start-up 0 / 0 / 0 / 0 us after the ramp, at most 10 |

The tank, the trim bank and the blanking switch are not drawn. The tank's figure is metal loss, which a capacitance-only extraction cannot see (metal outside a resistor marker extracts as a perfect wire, and Magic's resistance extraction fails on a cell with no MOS), so it keeps its named strap, plate and via estimates. The trim bank and the blanking switch have thousands of 5 um fingers, each of which the extraction would keep as a device, slowing every transient of the receiver tens of times. The wires between cells are estimates in the receiver's netlist, since the top level is not drawn.

![kapnor_core layout](kapnor_core_layout.png)

The core: the input pair is common-centroid with dummies, the PMOS loads are interdigitated in one n-well, and the gate-bias line is 16 separate poly bars.

![kapnor_mixer layout](kapnor_mixer_layout.png)

The mixer: the RF pair as 12 two-finger units a side (A B B A) and the LO quad as 1 2 3 4 4 3 2 1, each with dummies; the loads interdigitated in one n-well; the CMFB amplifier to the right; the four coupling MIMs along the bottom. The RF pair is 24 fingers a side, not 25: 50 equal fingers in one row cannot share one centroid, so the pair lost one finger a side and about 4% of its current.

![kapnor_lpf layout](kapnor_lpf_layout.png)

The low-pass: the two sides mirror images about the centre line, the shunt and coupling MIMs below, the gate-bias resistors as 10 bars a side, each follower in its own deep n-well with its body on its source, and the sinks with the level mirror in one two-row common-centroid array.

![kapnor_bias layout](kapnor_bias_layout.png)

The bias: the 1 : 4 multiplier pair in one row about MN1 with dummies, the PMOS mirror and the six output mirrors in one two-row common centroid, the start-up apart to the right, and the standby switches each in its own n-well.

## Behavioural model

model/kapnor.va holds one Verilog-A module per block, compiled by OpenVAF (`make model`, into build/model/). Each reads like its block's equations. The signals are small-signal voltages about 0 V, since the bias points stay in the transistor netlists. Each stage is a two-port on each side: its input admittance, a reverse transcapacitance from its output to its input, its transconductance and its output admittance, so the chain composes each stage's loading by the next itself. A differential admittance Y sits on each side as 2 Y to ground; the model holds the differential mode only.

| module | equation | parameters |
|---|---|---|
| kapnor_tank | the node's own parts (fixed capacitor, trim bank at the code): g + jωc across inp and inn | c_node, g_node |
| kapnor_blank | g_on (1 + tanh((v_ctl - v_on) / v_slope)) / 2 across the node | g_on, v_on, v_slope |
| kapnor_lna | input g_in + jω c_in, reverse -jω c_rev; i = i_sat tanh(gm v_in / i_sat), half into each side's r_load and c_load | g_in, c_in, c_rev, gm, r_load, c_load, i_sat |
| kapnor_gain | the same, with the difference current's limit i_limit | g_in, c_in, c_rev, gm, r_load, c_load, i_limit |
| kapnor_mixer | RF input g_rf + jω c_rf, LO input g_lo + jω c_lo; i = gm v_rf tanh(v_lo / v_switch) into r_load and c_load, so 2/pi gm r_load with a hard LO | g_rf, c_rf, g_lo, c_lo, gm, r_load, c_load, v_switch |
| kapnor_lpf | series r_series into the pole node's g_shunt + jω c_shunt, then the follower's a_buf behind r_out | r_series, g_shunt, c_shunt, a_buf, r_out |

OpenVAF takes no module instances, so the chain above the modules is the SPICE subcircuit model/kapnor_chain.spice, with kapnor_rx's 12 fF wire estimate from the core to the mixer. The modules compile only continuous-time constructs.

The model bench (`model`, scripts/model.py) first runs the transistor receiver at the corner it is given (benches/model/rx_chain.sp): it finds the trim code, reads the node's DC level, and gives the chain gain from the coil emf to the gain-stage output at 123 MHz. Every parameter then comes from a deck of one block alone, biased by kapnor_bias, each port driven or shorted through 10 nF (benches/model/*_block.sp):

- the node's own parts (tank, trim bank at the code, blanking switch), held at the receiver's node level: the node admittance with a test current, tx_blank low and high;
- the core (its extraction): with the LNA's input driven and its output and the gain stage's output shorted, the LNA's input admittance and transconductance; with the LNA's output node driven, that node's admittance, the gain stage's transconductance and the LNA's reverse coupling; the same with the gain pair's gates shorted, where what flows into the gates is the gain stage's input and the rest the LNA's load; with the gain stage's output driven, its output admittance and reverse coupling. Each stage's current limit comes from its short-circuit current at a larger drive (LNA 48 mV, gain stage 100 mV) and is checked at a third (150 and 400 mV);
- the mixer: with the quad steered by a floating 0.8 V at its gates, its RF input admittance and the RF pair's transconductance; its LO pins' admittance at 118 MHz; with the bench LO running, the IF current into a short per RF volt (1.5 us transient), which gives v_switch, and the output admittance at 5 MHz with the RF grounded;
- the low-pass and followers: the series poly, the shunt at the pole node, the followers' gain and output conductance at 5 MHz.

The model chain runs with those cards beside the transistors: at 123 MHz by AC (row model_agreement), and at the IF, where no parameter was fitted, by a 3 us transient of each whole chain with the same emf, LO and 0.1 ns step (benches/model/rx_if.sp and model_if.sp, read by scripts/ifgain.py): the conversion gain from the coil emf to the IF over 1 to 2 us, the chain bench's window, and the image response (113 MHz in against 123 MHz, over 2 to 3 us, once the tank's own ringing, which also falls on the IF, has decayed). The image is a ratio through the same IF path, so it holds the tank and the RF stages; the conversion gain holds the mixer and the low-pass.

| model bench within the receiver's sign-off run, 2026-12-23 (`signoff run signoff/kapnor.toml`; core, mixer, low-pass and bias extracted) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| node's own c (pF) / g (uS) | 51.22 / 6.93 | 51.13 / 7.40 | 51.14 / 10.17 | 51.16 / 6.42 |
| LNA input c (fF) / g (uS), each side | 652 / 4.23 | 654 / 4.25 | 644 / 4.03 | 654 / 4.24 |
| LNA gm (mS) / r_load (kohm) / c_rev (fF) | 11.86 / 1.699 / 0.22 | 9.84 / 1.953 / 0.09 | 9.45 / 1.950 / 0.05 | 12.62 / 1.452 / 0.49 |
| gain stage input c (fF) / gm (mS) / r_load (kohm) / c_rev (fF) | 68.6 / 3.35 / 1.186 / 8.7 | 69.1 / 2.83 / 1.380 / 8.7 | 68.6 / 2.77 / 1.434 / 8.8 | 68.6 / 3.91 / 0.983 / 8.8 |
| gain stage i_limit (mA) | 0.415 | 0.279 | 0.388 | 0.589 |
| mixer gm (mS) / v_switch (mV) / r_load (kohm) | 2.86 / 189 / 2.359 | 2.27 / 179 / 2.683 | 2.38 / 206 / 2.647 | 3.44 / 210 / 1.929 |
| low-pass r_series (kohm) / c_shunt (pF) / a_buf | 1.198 / 4.12 / 0.914 | 1.319 / 4.58 / 0.931 | 1.388 / 4.58 / 0.929 | 1.062 / 3.68 / 0.879 |
| chain gain at 123 MHz, transistors / model (dB) | 80.60 / 80.61 | 79.72 / 79.74 | 79.36 / 79.46 | 79.66 / 79.72 |
| alpha, transistors / model | 152.24 / 152.25 | 151.06 / 151.07 | 149.87 / 149.88 | 152.87 / 152.88 |
| emf to IF, transistors / model (dB) | 91.06 / 90.91 | 89.30 / 89.20 | 89.16 / 89.11 | 90.16 / 90.00 |
| image response, transistors / model (dB) | -27.12 / -27.13 | -27.48 / -27.48 | -27.38 / -27.39 | -27.47 / -27.49 |

The LNA's short-circuit current does not compress: it rises by 9.7 to 14.9 % at 150 mV, since the pseudo-differential pair has no tail. So its limit is only a bound and the model's LNA is linear. In place, the transistors' LNA is within 0.06 to 0.49 dB of its small-signal gain at 48 mV of node amplitude, so the chain's compression is mostly the gain stage's; the model's gain stage, whose limit is fitted with its output shorted, compresses more than the transistors' does in place (doc/model_records.md, section Input compression). The low-pass's own RC corner is 25 to 41 MHz (26 to 43 MHz on its schematic, before the extraction's MIM-contact term); with the mixer's output resistance in series it forms the IF pole. The 1 to 2 us window is still on the tank's ring-up, so both chains read their IF gain about 0.16 dB below their settled value (0.1 ns step, tt). The 0.1 ns step also detunes the tank by about 60 kHz: at 0.05 ns both read about 0.15 dB higher at tt.

The second planted circuit fault, tests/faults/gain_load_short.patch, types the gain stage's load resistors L=2 instead of L=6 in the schematic and the layout script. It fails the core gain row at every corner. With it applied to a copy (`signoff sim signoff/kapnor.toml core_gain model --corner tt,ss_hot --samples 0 -j 4`, 2026-12-23, the model from blocks alone, with only the core drawn), the gain stage's r_load from its deck alone falls from 1.185 to 0.627 kohm at tt and from 1.433 to 0.741 kohm at ss_hot, and the model chain gain at 123 MHz from 80.66 to 75.46 dB at tt and from 79.52 to 74.19 dB at ss_hot. The model still follows the transistors: model_agreement 0.010 and 0.107 dB, the IF gain -0.13 and -0.00 dB, the image -0.01 dB at both, against 0.002 and 0.100, -0.16 and -0.04, and -0.01 dB without the fault. The core gain falls to 31.8 dB at tt and 30.6 dB at ss_hot.

## Long records on the model

Records too long for CI run on the model with the cards of each corner (`make records`, 2026-12-23, doc/model_records.md gives the tables and the runs). All figures here come from the model, except where the transistors are named.

| record | result |
|---|---|
| input 1 dB compression at the node, to the gain-stage output | 4.7 mV differential at tt, 4.0 mV at ss_cold, 6.0 mV at ss_hot, 6.2 mV at ff_hot. The transistors' runs in place bracket it between 1 and 8 mV at tt and ss_cold and between 8 and 48 mV at ss_hot and ff_hot; the model reads 0.8 to 1.2 dB more compression at 8 mV and 2.05 to 2.71 dB more at 48 mV, nearly all in the gain stage |
| image rejection by the tank, 123 against 113 MHz | 27.4 to 27.6 dB at the node, 27.4 to 27.6 dB at the IF; the model bench's image response at the IF is within 0.02 dB of the transistors' |
| IF spectrum, 1 uV emf | LO + RF (241 MHz) 24.1 to 29.3 dB below the IF line, 3 LO - RF 35.1 to 40.2 dB below. The model's mixer is exactly balanced, so LO feedthrough and even-order lines are not modelled, and no transistor spectrum was run |
| blanked burst, 54 mV emf | node peak while blanked 1.0 mV (tt) to 34 mV (ss_cold), against 1.2 to 112 mV on the transistors; the transistor burst bench stays the figure, since the model's switch is a conductance taken at the node's DC level and it has no bias dynamics |
| gain over 1.4 to 1.8 V and -40 to 85 C | the model's chain gain within 0.11 dB of the transistors' at each of 27 points (largest at 85 C); core gain spreads 1.22, 1.25 and 1.33 dB at tt, ss and ff on the model against 1.30, 1.33 and 1.39 dB on the transistors |

## From the published design's 1.2 V devices to SKY130's 1.8 V devices

Kapnor follows the front end of "The Design Aspects of an Optically Powered CMOS Receiver Front-End for Electrically Isolated Applications" (PhD thesis, chapter 3), which ran from 1.2 V on 1.2 V devices. doc/devices.md gives the method and the full tables. The device figures below come from `make devices` (2026-12-23, schematic devices at the bias the receiver gives them); the circuit figures from the sign-off runs above.

| quantity | published design (1.2 V devices) | Kapnor (SKY130 1.8 V devices) | what it changed |
|---|---|---|---|
| supply | 1.2 V, falling from 1.35 to 1.15 V under optical power (section 3.5) | 1.4 to 1.8 V | every row is held at 1.4 V and 1.8 V. The constant-gm bias makes each gain a ratio of poly resistors across the range, so the core gain moves 1.3 to 1.4 dB |
| thresholds and headroom | the LO gates sit at 0.8 V to keep the RF pair saturated at 1.2 V (section 3.4) | lvt NMOS at L 0.15 um 0.56 to 0.70 V, lvt PMOS at L 0.5 um 0.43 to 0.72 V (gm-max at 50 mV). Least Vds - Vdsat 96.3 mV at ss_hot | the LNA's loads are lvt PMOS carrying about half the current, with poly bleed resistors carrying the rest, because regular PMOS loads would take 1.3 to 1.45 V of Vsg at ss and -40 C. The input pair is lvt, which saves 71 to 98 mV of Vgs against regular Vt |
| gm/Id and noise of the short input device | gm/Id of at least 12.6 /V (gm1 6.3 mS in a 1 mA budget, section 3.3.2); gamma taken as 1 (sections 3.3.1 and 3.3.2) | gm/Id 21.2 /V at 1.53 uA/um (moderate inversion) at tt, 18.0 to 26.5 /V over the corners; gamma 1.43 at tt, 1.34 to 1.53 | with gamma 1.43 and the image band that the mixer folds in, the LNA runs 13.0 mS a side, 400 um of L 0.15 um per side at 0.61 mA, for 2.05 to 2.58 nV/rtHz at the drawn core's input |
| gate capacitance | the LNA's input is 1345 - j4445 ohm at 123 MHz (section 3.3.2) | 1.13 fF/um, 451 fF a side for the input device at tt | the pair's capacitance is part of the 51.5 pF that resonates the coil. Its Cgd with the cascode's swing put 9.3 uS of loss on the node at ss_hot until cross-coupled 80 fF MIMs neutralised it |
| MIM capacitance | not given | 2.00 fF/um2 at tt, +12.9% and -12.2% for the trim unit between the cap corners | the specification's 6-bit bank (8% each way) cannot re-centre that spread, so the bank has a seventh bit. The bank's 254 units alone take about 56,100 um2, over three times the drawn core's area |
| supply current | 1.65 mA for the whole front end at 1.2 V, 1.98 mW (section 3.5) | 2.44 mA at tt, 4.39 mW at 1.8 V (1.57 to 3.31 mA over the corners; sign-off run of 2026-12-23 with four cells extracted) | within the specification's 5 mA. The LNA and gain stage take about 1.6 mA for twice the published gm; the mixer, followers and bias take the other 0.86 mA |

## What was run and what was not

The performance, standby and IF tables come from the sign-off run named above and from `make ifcorner`, with the core, mixer, low-pass and bias extracted, and the layout table from each cell's own sign-off, all of 2026-12-23; `make burst-standby` and the curves (`make plots`) are of the same day with standby built, before the mixer, low-pass and bias were drawn, and were not rerun after. The model bench's table comes from the sign-off run named above; the planted model fault's figures from `signoff sim` runs of the same day with only the core drawn, and the long records (`make records`) were rerun on the model from blocks alone, before the mixer, low-pass and bias were drawn, and not since. The device figures (`make devices`) and the crossing corners (`make crossings`, doc/crossings.md) were run on the same day before standby was built and were not rerun after it; the mode changes (`make wake`, `make sag`) were rerun with standby built and are recorded in doc/modes.md. Not run: mismatch samples at the crossing corners, the standby rows at the crossing corners, a burst in standby followed by a wake, a restart after a partial brown-out, and any silicon. The IF-referred noise figure is an estimate from .noise. The model covers the signal path only: it has no bias dynamics, no standby, no LO feedthrough, no limiting in the LNA or after the gain stage, and no common mode.
