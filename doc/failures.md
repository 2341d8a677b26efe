# Design failures

Met while designing the receiver, on the schematic at tt unless stated.

| symptom | cause | fix |
|---|---|---|
| Poly gate-bias line (8 x 62.5 kohm a side) loaded the node by 1.7 uS differential at 123 MHz, against 1 uS | a long poly line is a distributed RC whose real admittance levels off whatever its length | gates fed through back-to-back pfet_01v8 pseudo-resistors (0.03 nS) |
| LNA gain 14 instead of 20 | output resistance of the L 0.15 um cascode and L 0.35 um PMOS load shunted the poly load | cascode L 0.25 um, PMOS load L 0.5 um, so the poly sets the gain |
| LNA noise 2.5 nV/rtHz at gm1 10.6 mS | the kit's L 0.15 um lvt device shows a noise factor near 1.8 | input pair W 400 um (13 mS a side), 2.0 nV/rtHz |
| ib_gain pin at 1.06 to 1.16 V at 1.4 V, above its 1.05 V compliance | narrow tail reference at high current density, 20 kohm level resistor | wider tail, lvt pair, 15 kohm level resistor (1.00 V) |
| LNA current 0.92 mA a side instead of 0.625 mA | the narrow replica device has a higher threshold than the wide input fingers | replica width set by simulation (6.4 um) |
| Mixer CMFB tail in triode at ss, 1.4 V, -40 C (margin -6 mV) | the 4/0.5 lvt pair needed 0.6 V of Vgs | pair 12/0.5, tails 8/1, reference raised to 0.6 vdd (margin 0.12 V) |
| IF common mode 0.31 V at ss, 1.4 V | follower gate level at vdd - 0.35 V with 0.7 V of Vgs | level drop cut to 0.15 V, followers W 20 um (0.52 V) |
| Bias outputs drooped 13% across their compliance | output conductance of L 2 um PMOS mirrors | mirrors 16/4 (4.5% at tt) |
| Bias took over 30 us from a forced zero state | weak start-up pull-up and kick against about 5 pF of gate | pull-up 0.42/8, kick 2/0.5 (under 1 us) |
| Mixer RF pair 14% below its current | L 0.3 um devices at 0.23 V Vds against their diode at 0.75 V | RF ratio 25 against the loads' 22, LO level raised 0.06 V |
| Blanking switch as one 5 mm instance lost 12 to 17 uS when off, growing as W squared | the kit's nfet models put a fixed 50 ohm body resistance on each instance | 10 um units repeated with mult (0.1 to 0.15 uS) |
| Trim search landed on code 50 against a design for 56 | nf = 2 units carry unequal drain and source junctions on the two sides | every switch split in two halves with drain and source swapped |
| Bit 6 off lost 0.79 uS with 8-segment 1 Mohm poly pull-ups | a poly line above about 200 kohm is distributed at 123 MHz | diode-connected lvt PMOS pull-ups (0.25 uS) |
| A regular-Vt blanking switch needed about 100 mm for 1 ohm at ss, -40 C | 0.8 V of gate drive against a slow cold threshold | lvt switch, 5 mm (1.7 ohm at ss_hot, 2.6 ohm at ss_cold) |
| Trim steps came out at 0.72 of nominal | the off switch's capacitance stays in series with 2C | MIMs and switches scaled together for 0.129 pF x 2^k |
| Coil noise read 0 K with dtemp = 26.85 - temper | ngspice gives no noise temperature from that expression | dtemp set by alter in the control block from @rcoil[temp] |
| Whole receiver: LNA gates at 1.5 mV, core off, conversion gain -29.5 dB at tt | the back-to-back PMOS pseudo-resistors that bias the gates pass at most an off current, far less than the leakage of the junctions on the node | gates fed again through an 8-segment res_high_po line a side (8 x L 60 um of the 0.35 um device, about 0.44 Mohm); the gates sit within 1.05 mV of the replica at every corner and the conversion gain is 48.9 dB at tt. The line's loss (about 1.7 uS differential) is accepted as the price of a held node |
| Trim code found at one end of the rail and held while the rail moves to the other end: alpha 101 at ss_hot, 102 at ss_cold, 135 at tt (alpha_sag bench) | the off bits' mid-points sit one PMOS threshold below VDD, so the off switches' junction capacitance follows the rail | the off level is made in the bank from a new bias output: 10 uA through a PMOS diode over an NMOS diode, both in weak inversion (0.75 V at ff_hot to 1.19 V at ss_cold, 7 to 11 mV of rail dependence), passed to each mid-point by a short pfet_01v8 in weak inversion whose gate a replica sets; alpha_sag 142.5 worst (ss_hot) |
| Off level as a bias current into a poly resistor: alpha_sag 139.1 at ss_hot with an ideal level moving 30 mV across the rail | the constant-gm current itself moves 4.3 to 7.1% between 1.4 and 1.8 V | level from two diodes in weak inversion, which moves with the log of the current |
| Mid-point elements fed at 1/150 of the bias current: bit 6's mid-points fell to 0.60 V at ss_hot and moved 130 mV with the rail | the element's current was below the mid-point leakage (13 nA of junction and 4.35 nS of gmin at bit 6, 85 C) | replica ratio 1/80, about 1.7 times the leakage |
| First off-level stack at 1.23 to 1.26 V at ss, 1.4 V, -40 C, moving 13 to 24 mV with the rail | the bias output mirror leaves saturation above about 1.15 V there | PMOS diode 40/1 and NMOS diode 160 units of 1/2, giving 1.19 V |
| lvt diode clamps from the off level to each mid-point, tried for a faster wake, pulled the level down to 0.24 to 0.76 V | an on bit holds its mid-points at 0 V, so its clamp conducts microamps | clamps dropped; the off bits' mid-points take about 1.35 ms to settle after power-up at tt, left to the wake bench and the pre-charge of design review R8 |
| Planted tail fault typed 4.2 um wide: every run failed with 'could not find a valid modelname' instead of failing the row | 0.42 um fingers at L 0.5 um fall outside the kit's nfet_01v8 bins | the fault types the tail 5 um long instead (core gain 27.0 dB at tt against 32) |
| Node loss 40.55 kohm at ss_hot against the 50 kohm aim (alpha bench); shares then unknown | no bench split the node's conductance by block | the alpha bench copies each block that hangs on the node onto a driven node of its own and prints its share; at ss_hot: Cfix 13.76 uS, core 9.29, trim bank 1.44, blanking 0.16, sum 24.66 against 1/Rx 24.66 |
| Core's share 9.6 uS at ss_hot; the 8-segment gate-bias line was not the cause: ideal 55.4 kohm resistors in its place gave 8.96 uS, and a cascode twice as wide gave 11.4 uS, an L 0.15 um cascode 13.6 uS, the gain stage taken off the LNA outputs 7.8 uS (scratch runs on the alpha bench's ss_hot deck) | M1's gate-drain capacitance (about 125 fF) sees the cascode source swing with a quadrature part (the cascode's finite output resistance carries the output node's phase back), which puts a real part at the gate | cross-coupled 80 fF MIMs from each gate to the opposite cascode source (about 2/3 of Cgd, so the input stays lossy at every corner): core share 2.2 uS at ss_hot, 2.1 to 3.3 uS over the corners in a sweep; 125 fF nulls it and 150 fF turns it negative, so the value keeps a margin |
| Cfix's strap estimate, four met5 straps of 14.8 mohm, lost 13.8 uS at ss_hot and carried no plate or via resistance | each half was fed from one end only, and the estimate named no drawable geometry | each half fed from both ends with named estimates: met5 straps (two 90 x 20 um), met5 plane spread (Rsq L / 12 W), a via4 field of 1500 and via3 of 1800 (the kit's via resistances, with their corner and temperature terms), met3 plate spread and met3 straps (two 90 x 10 um); 15.9 mohm a half at tt against 29.7; Cfix share 8.63 uS at ss_hot, node loss 80.4 kohm at ss_hot (alpha bench) |
| Wake from a 0 V rail (make wake): the LNA current stands 4 to 22% above its level (18% at tt) and alpha under 66 at ss for the first millisecond; the off bits' mid-points take 0.83 ms (ff_hot) to 3.5 ms (ss_cold) to come within 10 mV of the off level | the elements that hold the off mid-points source only a replica current, about 0.5 nA a unit, and the current that charges them through 2C lifts the node's DC by about 9 mV (tt) through the gate line | a pre-charge with a limited current and a node hold in kapnor_trim (rows below); doc/modes.md gives the wake before and after |
| Pre-charge switches for the wake (pfet_01v8_lvt 1/0.35 from the off level to each off mid-point, gated by a timer) cut the bank's parallel resistance at ff_hot from 291.2 to 264.7 kohm and the node loss from 67.18 to 64.94 kohm | an lvt PMOS at Vgs = 0 still conducts in weak inversion at 85 C, and an off mid-point carries the node's swing | pfet_01v8 1/0.15 switches cost 0.5 kohm of bank and 0.04 kohm of node loss at ff_hot and 0.03 of alpha at ss_hot; 0.42/0.5 costs almost nothing but barely shortens the wake; not taken in this cut, since the rows must stay no worse; a gate taken above the off level after the pre-charge would need a rail pin on the bank |
| Pre-charge taken with regular-Vt 1/0.15 switches and a 4-unit timer on the current design (make wake's bench at ss_cold, trial copy): the mid-points settled in 40 us, but the LNA current rose to 3.5 times its level (2988 uA against 856 uA at 27 us) and came within 5% only at 218 us; 0.42/0.15 and 1/0.5 switches gave the same 245 to 250% | charging the off mid-points through 2C lifts the node's DC from 0.67 to 0.99 V, and the node returns only through the gate-bias line; the pre-charge's speed does not change the lift | not taken: the node would need its own hold during the pre-charge (a switch from the replica level, counted in the node loss); the wake stays slow and is listed in signoff/pending (wake_slow) |
| make wake and make sag stopped with "no such device" once the receiver's benches simulated the drawn core | they read the LNA current from xcore.xlna.xm1p and xm1n, which exist only in the schematic; the extraction has 160 input fingers, half of them with drain and source the other way round | benches/lib/lna_current*.inc, written by scripts/lna_probe.py from the extraction, sum every finger (the kit's [id] is positive either way round, checked at tt); tests/test_lna_probe.py keeps them in step with the extraction |
| Pre-charge with a node hold (lvt 4/0.35, body at voff, on its own 1-unit timer) and the trial's unlimited switches, scratch copy of the wake bench at ss_cold: LNA current 191% over, node at 0.724 V against 0.6745 V, ib_lna 16 mV high | the switches charge every off mid-point as fast as voff can source (about 10 uA), all of it through 2C into the node; the hold dropped 33 mV and the replica rose 16 mV passing it | limit the pre-charge current |
| A shared limiter a side (500 element units, gate vgp) ahead of the switches, same bench: at ss_cold the mid-points were still 750 mV short at 300 us | at ss_cold the element current is a small fraction of its 0.45 nA at ss_hot, and the regular-Vt switch behind the limiter, its source pulled down to the mid-points' level, had no overdrive | a limiter per bit from vmid (a mirror of the off level's diode, so it follows ib_trim) with the switch's source near voff |
| Hold 20/0.35 lvt with its body at voff: LNA current 60% over at ss_cold (40 um: 70%) | 0.5 V of back bias raises the threshold where the hold has only the node's 0.67 V for its Vsg | body on its source (ib_lna), own n-well: 15.7% over |
| Hold released earlier (gate on tmr, or its timer at 2 units), same bench: at ss_hot the LNA current dipped 3.1 to 3.2% below its level and was within 1% only at 732 to 736 us (ss_cold 681 to 696 us, against 229 us) | the mid-points are charged to voff, but their level sits 8 mV (ss_cold) to 26 mV (ss_hot) below it; their relaxation through 2C pulls the free node down through the gate line | hold timer at 1 unit; at ss_hot and ff_hot the LNA current then waits on the hold (515 and 363 us), since the held node is 1.1 and 0.8 mV above its settled level: open |
| First order of the pre-charge chain (enable, switch, then the limiter on the mid-point), make wake and the rows: bank 399 to 283 kohm at tt and 291 to 241 at ff_hot, node loss 81.5 to 75.8 kohm at ss_hot | the limiter is on at DC: its channel in series with its gate capacitance and the switch node's junctions is an RC loss on every off mid-point | enable, limiter, then the switch, so only the off switch touches the mid-point (2/0.15, to pass the limiter's current with its source below voff at ss_hot): node loss within 0.02% at ss_hot |
| Hold 20/0.35 lvt: trim bank at ff_hot 291.2 to 272.5 kohm (290.5 without the hold), node loss 108.77 to 108.09 kohm there | at ff_hot the hold's gate (voff) is only 0.15 V (trim bench, node at 0.6 V) or 0.24 V (receiver) above its source, and an L 0.35 lvt device leaks at 85 C | L 0.5 to 1 gave 284 to 290 kohm but let the LNA current overshoot by 60 to 283% at ss_cold; kept, every row still met; a gate taken above voff after the wake would need a rail pin on the bank: open |
| Crossing x1_hot (ss, res and cap low, 1.4 V, 85 C; make crossings): headroom -5.1 mV at the LNA cascode, gain window 3.24 dB | the constant-gm current goes as 1/(mobility R^2), so the LNA drew 0.92 mA a side against 0.58 at ss_hot; the 24 um loads' Vsg of 1.00 V put the output common mode at 0.39 V while the cascode gate rose to 0.99 V | PMOS loads 36 um wide (L 0.5): headroom 77.0 mV and gain window 1.79 dB at x1_hot; at the signed-off corners lna_noise 2.60 nV/rtHz and lna_cmfb_pm 104 deg worst |
| Both planted circuit faults went uncaught once kapnor_core had its layout key (signoff run: 'no item of spec:core_gain went from pass to fail') | they patched the core's schematic, and the receiver's benches now simulate the core's extraction, which the patch never reaches | circuit faults planted in blocks still simulated from their schematics (a ten-times level resistor in the IF followers, caught by if_cm), and the neutralisation fault patched into both the schematic and the layout script |
| The alpha bench's new band check voided its run: 'no such function as min' | ngspice's min() takes two arguments; the least of a vector is vecmin() | vecmin() |
| The device bench voided its run: 'RHS "v(gt)" invalid' | ngspice reads gt in an expression as the greater-than operator, so a node named gt cannot be read | the gain-stage tail node is gtail in benches/devices.sp |
| The gm-max threshold lines gave no figure on a known device with a hard threshold ('argument out of range for divide') | they divided the current by gm at every point of the sweep, and gm is zero below threshold | the tangent is taken at the steepest point alone (benches/lib/vth_gmmax.inc) |

Still open: the mixer's load gates cannot be pulled to 0.2 V (its CMFB drives them through a diode-connected PMOS, chosen to keep the CM loop single-pole). The core gain spread of about 6 dB seen with ideal bias currents is gone with the constant-gm bias: the gain_window bench reads 1.5 dB worst (ss_cold).

## Drawing kapnor_core (layout/kapnor_core.tcl)

Met while drawing the core in Magic; figures from Magic's DRC in `make layout`, from `signoff run signoff/kapnor_core.toml`, or from the admittance of the core alone (bias from 10 uA bench sources, the mixer's input as load, ss, 1.4 V, 85 C), as stated.

| symptom | cause | fix |
|---|---|---|
| The kit's `sky130::subconn_draw` refused every tap strip ("Substrate tap height must be at least 0.17um") | the proc reads the box in internal units and converts them, while the script works in `units microns` | tap strips painted as the proc paints them (psc, li, psd), then mcon |
| Metal-1 area and spacing errors at the replica devices' gate contacts | a generated MOS drawn without its bottom contact (`botc 0`) is centred on its bounding box, so its gate sits 0.155 um below the box centre | those devices are placed 0.155 um higher |
| Metal-1 spacing 0.12 um at both ends of the input pair | the dummy end stripe and its neighbour are both vss, and each had a via to the source row | the end stripe is bridged to its neighbour in metal 1 and has no via |
| MIM spacing to via2 (capm.8) at XCG | the vss rail's via2 sat under XCG's capm | XCG moved below the rail, its bottom plate joined by metal 3 |
| Node loss at ss_hot 39.17 kohm on the extracted core against 40 (40.55 on the schematic): the core alone took 13.82 uS against the schematic's 13.05 | the 160 input fingers, contacted over their whole width, coupled 6.8 fF from each gate to its own drain, and the drain rows carried 82 fF to vss and 15 fF to each other; with the lag of the cascode's source node that Miller coupling is a conductance at the gates | the input pair is contacted over the middle 40% of its 5 um fingers (13.10 uS), and each drain row now faces the other side's gate strap with the source row between the drains (12.97 uS); the extra source and drain resistance of the shorter contacts is not extracted (C only) |
| A Magic script that stops on an error still exits 0 | magic reports the error and goes on to its end of input | `make layout` deletes the GDS first and fails unless the script wrote it (the write is the script's last step) |

## Model and its planted fault

Met while building the Verilog-A model and its bench (scripts/model.py, `signoff sim signoff/kapnor.toml model`).

| symptom | cause | fix |
|---|---|---|
| A chain module that instantiates the block modules did not compile ("unexpected token '#'; expected identifier") | OpenVAF takes no module instances | the chain is a SPICE subcircuit of the modules, model/kapnor_chain.spice |
| Stage parameters read below the band put the gain stage's gain at 1.11 (1 MHz) and at 3.66 with 17 degrees of lead (10 MHz), against 3.77 at 123 MHz (tt, block deck in a scratch run) | the gain stage's AC coupling into its bias resistors has its corner at about 4 MHz | every stage is read in place at the frequency it works at (123 MHz for the RF stages, 5 MHz for the mixer's load), and the coupling is left out of the RF modules, which serve 100 to 150 MHz |
| The planted gain-load fault typed L=3 for L=6 went uncaught at tt: core gain 33.7 dB, model load 1.125 to 0.759 kohm | the stage's load in place is the poly in parallel with the pair's output resistance and the mixer's input, and each poly load keeps its heads, so half the length cost only 3.3 dB | the slip planted is L=2, which takes the core gain to 31.8 dB at tt and 30.6 dB at ss_hot |

## Standby switches in the drawn core

Met while drawing MCP and MCS (design review R24) into layout/kapnor_core.tcl and its planted fault; figures from `make layout` and `signoff run signoff/kapnor_core.toml`.

| symptom | cause | fix |
|---|---|---|
| `make layout` stopped: "can't read yvddr" | the switch block stood with the ib_cas line, before the loads' section sets the vdd rail's level | the block is drawn after the bleed and Rcf resistors, at the end of the LNA |
| The planted slip's layout (MCS's drain up to the ib_cas line) failed drc: met3.6 (Magic) and m3.6 (KLayout), metal 3 under 0.24 um2 at the via stack | a via2 under a via3 leaves only their own metal-3 pads, about 0.42 x 0.33 um | a 0.42 x 0.6 um metal-3 pad at the stack, as at the ib_cas stack on MCP |

## Real loads for the core benches, and the IF corner

Met while loading core_noise and lna_cmfb with the mixer (design review R22) and building the if_corner bench (R23); schematic core, `signoff sim` at tt, ss_cold, ss_hot and ff_hot unless stated.

| symptom | cause | fix |
|---|---|---|
| The first IF deck voided its run: 'device already exists, bail out: iinj' | benches/lib/receiver.inc already holds iinj, the node's test current | the mixer's test current is iinj_mix |
| The pass band's peak frequency, taken as WHEN the response equals its maximum, found nothing at tt and ss_hot (scratch deck) | the maximum is one sample of the sweep, and WHEN needs a crossing, which a sampled peak gives only by chance | the peak is where the response's slope falls through zero |
| Against the response at 1 MHz the IF corner read 12.45, 9.81, 9.48 and 16.99 MHz, and the 5 MHz droop -0.23 dB at ff_hot, a gain (scratch deck) | the followers' AC coupling puts a lower -3 dB corner at 259 to 410 kHz, so 1 MHz sits on its skirt, 0.10 to 0.51 dB below the pass band's peak | benches/if_corner.sp takes the corner and the droop against the pass band's peak: 11.77, 9.55, 9.28 and 15.27 MHz, droop 0.28 to 0.98 dB |

## Cascode gate AC ground after the standby split

Met after the standby switches split the main cascodes' gate net cas from ib_cas; figures from `signoff sim signoff/kapnor.toml lna_cmfb --corner tt,ss_cold,ss_hot,ff_hot --samples 0` (extracted core, and with `--schematic`).

| symptom | cause | fix |
|---|---|---|
| The LNA's common-mode loop lost about half its unity-gain frequency: 117 MHz at tt on the extracted core (phase margin 115.7 deg) against 220 MHz (104.9 deg) on the core drawn before standby, and 129 MHz on the schematic core | the 0.8 pF XCC, the cascodes' gate AC ground, stayed on ib_cas, so the cascodes' gates reached it only through the pass switch MCP's on-resistance | XCC on cas in the schematic and the drawn core (the metal-4 line from XCC meets the cascode gate joint again; ib_cas runs to MCP on a metal-4 track of its own): 221 MHz at tt on the extracted core (104.7 deg), 252 MHz on the schematic core |

## Standby (pd)

Met while checking the standby switches in kapnor_bias and writing the standby benches, on the schematic of every block (the core included). The switch figures come from a scratch comparison: the receiver of benches/lib/receiver.inc at its operating point with pd low, once with the switches and once with each replaced by a 0 V source, at tt, ss_cold, ss_hot and ff_hot; the standby currents from the standby bench.

| symptom | cause | fix |
|---|---|---|
| The first-cut output switches (pfet_01v8_lvt 2/0.35, body on vdd) dropped 55 to 153 mV with pd low (153 mV on ib_cmfb at ss_cold) and took up to 0.92% off an output current (ib_gain at ss_hot) | each switch's source sits 0.65 to 1.0 V above vss, so it has 0.4 to 0.75 V of back bias and little overdrive; 10 uA through its 6 to 24 kohm | 16/0.35 with its body on its source (own n-well): drop at most 20 mV, current within 0.08% |
| With the 16/0.35 switches the standby current at ff_hot rose from 87.2 to 92.3 uA, and the cut outputs sat 1.9 mV above vss | an lvt PMOS at L 0.35 and Vgs = 0 leaks about 1.8 uA at 85 C on the ff models, into each output's pull-down | 24/0.5, body on its source: 86.1 uA at ff_hot, outputs within 0.31 mV of vss, drop at most 34 mV (ib_cmfb at ss_cold) and every output current within 0.12% at every corner; 40/0.75 and 48/1 leak a little less (85.3 and 85.1 uA) but drop 38 and 43 mV |
| On wake the IF output ifp dips from its level to 0.23 V at ss_cold (level 0.60 V) 0.54 us after pd falls, and is still 19 mV short 3.5 us after (level 1.03 V, 9 mV short at ff_hot), in a scratch copy of the standby_wake deck that saved the inner nodes; the conversion gain is unaffected (standby_wake flat within 0.005 dB over its last microsecond) | in standby the followers' level vlev and their gates sit at vdd and the mixer outputs at the rail; on wake the mixer outputs fall by about 0.6 V and kick the followers' gates down through the 1.9 pF couplings, which come back through 230 um of poly over several microseconds | keeping ib_lpf on in standby would cost its four 1:1 branches, about 40 uA at tt and 59 uA at ff_hot, more than the standby budget leaves there, so the mixer holds its output common mode at its reference in standby instead (section "IF common mode on wake from standby" below) |
| The planted standby slip (tests/faults/standby_pulldown_on_ib_cas.patch) went uncaught in the first `signoff run signoff/kapnor.toml` of the standby benches: the standby post stopped with "the entry ends at 6430 uA, not at the standby record's 9327 uA" (tt) and "entry: vcm not steady" (ss_cold), so the row had no value, and a bench that stops is no catch | with the slip, MCP is off and MCS pulls ib_cas, so cas floats on XCC: the standby operating point and a transient from the active state find different states, and the node still creeps 2 mV in 10 us at 200 us (ss_cold) | the standby figures take the worse of the operating point's standby and the state the entry has reached after 200 us (mean over its last 20 us, its drift printed), rather than stopping when the two differ; the slip then reads 4.3 to 10 mA and 725 to 1276 mV of node shift at the four corners, while the design reads as before (tt: 59.2 uA, 0.006 mV; `signoff sim signoff/kapnor.toml standby`, extracted core) |


## IF common mode on wake from standby

Met while holding the IF common mode, (ifp + ifn) / 2, through a wake from standby. Figures from `signoff sim signoff/kapnor.toml standby_wake --corner tt,ss_cold,ss_hot,ff_hot -j 2` (extracted core), whose post prints ifcm_min_v and ifcm_settle_us (within 20 mV of the level over the record's last microsecond); the time spent outside the room (0.4 V to VDD - 0.4 V) read from the same records by a scratch script; the inner nodes (mixer outputs, cmg, ib_mix, the follower gates) from a scratch copy of that deck that saved them, on the schematic core at ss_cold and ff_hot; the CMFB's error (cms less vref) from a scratch operating point on the schematic core; the standby current and conversion gain from the standby and chain benches at the four corners (`--samples 0`).

| symptom | cause | fix |
|---|---|---|
| Before any change the IF common mode fell to 0.606, 0.218, 0.328 and 0.698 V (tt, ss_cold, ss_hot, ff_hot) 0.30 to 0.70 us after pd fell, below 0.4 V for about 650 ns at ss_cold and ss_hot, and stayed within 20 mV of its level only 1.67 to 2.37 us after pd fell | asleep, the mixer's outputs sit at the rail; on wake they fall 0.56 to 0.72 V to 0.6 vdd and kick the followers' gates down through the 1.9 pF couplings, while vlev falls only 0.15 V; the gates come back through 250 kohm (about 0.5 us) | attempt 1: a PMOS switch (MH4) from the CMFB's sense cms to its reference vref, on in standby, driven by a detector on ib_cmfb (MH0 to MH3), so the outputs sleep at vref and not at the rail |
| Attempt 1 kept the low side in its room (lowest 0.933, 0.513, 0.507 and 0.923 V; within 20 mV at 1.54, 1.99, 1.91 and 1.30 us), but the common mode now spent 188, 216 and 134 ns above VDD - 0.4 V at tt, ss_hot and ff_hot (up to 1.56 V at ff_hot), where before the change only the first 16 to 30 ns after pd fell were above it | the CMFB's tails come up with ib_cmfb within about 20 ns, the mixer's tail only as ib_mix charges the RF and LO couplings, about 0.5 us at ss_cold; meanwhile the loop runs out of range (its 17 k degeneration steers fully at about 0.3 V), so the loads outrun the tail and the outputs rise 0.3 V at ss_cold and 0.5 V at ff_hot before coming back, which the couplings pass on | attempt 2: the CMFB's split tails XMC1, XMC2 copy the RF reference vbrf (2.2/0.3 beside XMB1's 2/0.3; W 2.2 for their lower Vds) instead of ib_cmfb, so the loop's range grows with the tail it balances; ib_cmfb keeps only its diode and the detector |
| Attempt 2: lowest 1.009, 0.569, 0.589 and 1.009 V, within 20 mV at 0.71, 0.85, 0.77 and 0.62 us; above VDD - 0.4 V only in the first 16 to 30 ns after pd falls, as before any change | that is the followers' standby level (1.18 V at ss_cold, 1.80 V at ff_hot, sinks off) falling as the sinks turn on; holding it inside the room asleep would take a sink current in standby | kept; standby current 86.74 uA at ff_hot (86.06 before), wake_us unchanged, conversion gain 0.003 to 0.042 dB lower, the CMFB's error 5 to 23 mV in magnitude (8 to 25 before); the tails keep 147 to 154 mV of Vds - Vdsat at ss_cold (148 to 155 before) |
| After the hold, ib_cmfb fed only its own diode and the standby detector (XMH0 with a long PMOS pull-up and an inverter), so the bias spent 10 uA awake, and the pull-up 0.3 to 1.6 uA, to tell the mixer that it slept | the hold was switched from a bias output because the mixer had no pd pin | the mixer takes pd, its inverter drives the hold, and kapnor_bias loses the ib_cmfb output; the current awake falls by 6.6 to 16.2 uA and no row moves (`signoff sim signoff/kapnor.toml standby standby_wake chain mixer_cmfb headroom bias_startup lna_cmfb`, four corners, extracted core) |

## Model from each block alone

Met while moving the model's parameters from stage gains read in place to decks of each block alone (benches/model/*_block.sp). Figures from `signoff sim signoff/kapnor.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 4` (extracted core, every other block schematic) and, where named, from scratch copies of the block decks run by hand on the same run folder's header and netlist.

| symptom | cause | fix |
|---|---|---|
| The first transients of the core deck stopped at once with "Timestep too small ... trouble with node vinp#branch" | each port was a source behind 1 F, and the charge of a 1 F capacitor makes the transient's error control take steps of 1e-22 s | 10 nF behind each port source (0.13 ohm at 123 MHz), in AC and transient alike; the port voltages are read at the ports, not at the sources |
| The deck of the node's parts alone gave the blanking switch no conductance (node impedance 25.38 ohm with tx_blank low and high alike) | without the core's replica, kapnor_bias's ib_lna output rises to VDD, so the node, fed from ib_lna, sat at 1.8 V and the blanking NMOS had no gate drive | the node's DC comes from the receiver's operating point (0.598 V at tt, printed by the receiver deck) through 1 H a side, and the bank's pre-charge takes the same level |
| Composed from y11, y21 and y22 alone, the model chain read 0.125 dB above the transistors at tt, and the node's loss came out 4 % low (9.05 against 9.45 uS) | the LNA's reverse coupling (0.22 fF, drain to gate through the cascode) times its gain adds to the node's loss, and the gain stage's Miller coupling (8.7 fF) adds about 45 fF at the LNA's output; a port measured with the far side shorted has neither | each stage's module carries its y12 as a transcapacitance from output to input: the chain within 0.002 dB at tt and 0.1 dB at ss_hot, alpha within 0.02 |
| The buffer's output admittance was refused as "not a lossy capacitance" | a source follower's output is slightly inductive (-1 uS against 2.6 mS at 5 MHz) | the buffer keeps its output conductance alone |
| With the mixer's output admittance taken with the quad steered by a DC LO, the model's conversion gain to the IF read 0.26 dB (tt) to 0.64 dB (ff_hot) above the transistors'; stage by stage (a scratch copy of both IF decks at ff_hot that saved the gain-stage and mixer outputs) the core was within 0.07 dB and the low-pass within 0.01 dB, and the mixer's conversion 0.56 dB high | while the LO crosses, both halves of the quad join the two outputs, so with the LO running the outputs' differential conductance is 12 % higher at ff_hot (271 against 241 uS) | the mixer deck takes the output admittance from a transient with the LO running and the RF grounded: the model's IF gain within -0.04 to -0.30 dB of the transistors' (ff_hot the worst) |

## Model records on the block-alone cards

Met while bringing scripts/records.py to the model whose cards come from each block alone. Figures from scratch runs of benches/records/spectrum.sp and compression.sp on the cards of `signoff sim signoff/kapnor.toml model --corner tt` (extracted core), with the transient step changed by hand and read by the records' own functions.

| symptom | cause | fix |
|---|---|---|
| On the new cards the IF spectrum at 1 uV read the 15 MHz line (3 RF - 3 LO) at -72.4 dB and the largest unlisted bin at -83.6 dB below the IF line, where the old cards' record read -109.6 and -111.2 dB; from 1 to 10 uV the 15 MHz line rose by 5.9 dB, not the 40 dB of a product of the RF's third harmonic | the record's fixed 0.05 ns step: the 1 uV line read -84.4 dB at 0.025 ns and -103.1 dB at 0.0125 ns, and no line above the floor moved by more than 0.1 dB from there to 0.00625 ns; why the new cards show the step's error more than the old did was not tested | the spectrum record runs at 0.0125 ns (about 30 s a corner); the compression record stays at 0.05 ns, where halving the step moved the 1 dB point by 0.003 mV |

## Drawing kapnor_lpf (layout/kapnor_lpf.tcl)

Met while drawing the low-pass and its followers in Magic; figures from Magic's DRC in `KAPNOR_DRC=1 make -B build/layout/kapnor_lpf.gds`, from `signoff run signoff/kapnor_lpf.toml`, or from `signoff sim signoff/kapnor.toml headroom chain if_corner mixer_cmfb --corner tt,ss_cold,ss_hot,ff_hot --samples 0` with the low-pass extracted, against the same benches with it on its schematic (extracted core in both), as stated.

| symptom | cause | fix |
|---|---|---|
| The 44 x 44 shunt MIM came out of the generator 30 x 30 (seen in its GDS before any check) | the kit's cap_mim_m3_1 generator clamps w and l to its defaults wmax and lmax of 30 um, without a message | the script passes wmax and lmax 44; neither DRC deck has a largest MIM, and lvs matches W 44 L 44 and W 31 L 31 |
| drc failed on LU.2.1 (Magic: N-diff in deep n-well more than 15 um from a P-tap) at the top of both followers | each 20 um follower finger had its body tap below it only | a second body tap above each finger, inside the same isolated p-well |
| With the low-pass extracted the IF corner fell from 11.79 / 9.55 / 9.29 / 15.34 MHz to 11.18 / 9.11 / 8.87 / 14.46 MHz (tt / ss_cold / ss_hot / ff_hot), the droop at 5 MHz rose from 0.56 / 0.91 / 0.97 / 0.27 to 0.64 / 1.01 / 1.08 / 0.33 dB, and the conversion gain fell by 0.15 to 0.18 dB; every row still met | the extraction puts 176 fF from fp to vss and 84 fF from fp to gp (and the same on the N side): Magic's overlap term of metal 4 over metal 3 (84 aF/um2 in the kit's rules, plus fringe) taken over each MIM's whole area, the top-plate contact against the bottom plate, beside the MIM's own model; with the top plate between those two metals this looks like the MIM counted twice, which was not tested further. Each follower gate carries 21 fF more to vss | none in the circuit: the figures stand as extracted; the core's MIMs carry the same term (43 fF from lnap to the gain stage's gp at XCAP) |

## Drawn bias

Met while drawing kapnor_bias (layout/kapnor_bias.tcl) and planting its layout fault. Figures from `signoff run signoff/kapnor_bias.toml` and `signoff extract signoff/kapnor_bias.toml`.

| symptom | cause | fix |
|---|---|---|
| A `signoff run signoff/kapnor_bias.toml` failed lvs on the product (nfet_01v8: 8 in the layout, 7 in the schematic; vn and vp unmatched), and its fault was reported uncaught, after the same run had passed | the fault's patch had been tried by hand (patch, `make layout`, `signoff extract`, patch -R), which left the patched GDS in build/layout; signoff builds nothing, so it judged that GDS, and the fault's run saw no change | `make layout` after any trial of a patch, before the sign-off: SIGNOFF PASS; the failed trial extraction also removes build/extracted/kapnor_bias.spice, so `make extract` follows it |

## Drawn mixer

Met while drawing kapnor_mixer (layout/kapnor_mixer.tcl). DRC from `KAPNOR_DRC=1 make -B build/layout/kapnor_mixer.gds` (Magic's full rules), LVS from `signoff extract signoff/kapnor_mixer.toml`; the receiver's figures from `signoff sim signoff/kapnor.toml mixer_cmfb headroom core_gain chain lna_cmfb nf --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2` (core and mixer extracted), against the run of 2026-12-23 with the core alone drawn; the split of the conversion gain's move from a scratch run of the chain bench at tt with the mixer's layout key taken out (schematic mixer with 24 a side, no wire estimates).

| symptom | cause | fix |
|---|---|---|
| 25 fingers a side of the RF pair would not go into two-finger units sharing a drain, and no order of 50 equal fingers in one row puts both sides on one centroid | the 50 positions sum to an odd number of pitches (1225), so the two sides' sums cannot be equal; two rows were not tried | 24 a side (12 units each, A B B A, dummies at the ends), one finger fewer, with the reference XMB1 left as one finger: the pair's current falls by 4% |
| The first DRC found 161 metal-1 areas under 0.083 um2 | the generator contacts every gate of an L 0.3 device at both ends, and a pad left unconnected (the RF pair's gn gates above, gp gates below; the single devices' spare ends) is 0.29 x 0.23 um | each spare pad grown outward to 0.29 x 0.31 um in metal 1 |
| The same DRC found metal-1 spacing errors at the quad's ends | at the L 0.15 pitch of 0.48 um the vias on the end diffusion and its neighbour, both outp, stand 0.12 um apart | the end diffusion bridged in metal 1 to its neighbour, which keeps the via, as the core's pair strip does |
| LVS left gp and gn unmatched | the straps from the bias resistors stopped short of the pair's own gate straps, which start at the first gate of their side | the straps overlap by 3 um |
| The conversion gain fell by 0.43, 0.48, 0.47 and 0.28 dB (tt, ss_cold, ss_hot, ff_hot; 48.45 to 48.02 dB at tt), the mixer's CMFB margin too (5.8 to 7.8 deg below the schematic mixer's, `signoff sim signoff/kapnor.toml mixer_cmfb` with and without `--schematic`, 2026-12-24) | at tt 0.27 dB comes from the pair's 24 fingers (48.18 dB on the schematic mixer with 24 a side), the other 0.16 dB comes with the extraction, which puts 67 fF of wiring on gp and gn beside the 0.9 pF couplings, and 32 to 37 fF on the outputs and 26 fF on cmg where the estimates were one 3 x 3 um MIM a side (not split further by net) | kept: every row is met (conv_gain_corners at least 46.0 dB against 34, mixer_cmfb_pm at least 77.9 deg against 60) |

## Self-tuning trim: receiver ports and the calibration logic

Met while adding the self-tuning trim's ports to kapnor_rx and writing the calibration logic's bench. Figures from `signoff sim signoff/kapnor.toml alpha --corner tt --samples 0` and from `python3 scripts/cal_logic.py`, as stated.

| symptom | cause | fix |
|---|---|---|
| With the new ports on kapnor_rx and nothing inside driving clk_lo, clk_if and ready yet, alpha read 79.7 at tt (code 47, 241 uS on the trim bank's copy) where it reads 152.2; the log showed a singular matrix at clk_lo and clk_if and failed gmin and source stepping | a port net with only a 10 fF bench load has no DC path, so the operating point failed and became a transient one, which left the bank's copies in another state | each logic-input load in benches/lib/cal_idle.inc carries its leakage, 1 Gohm, beside its 10 fF: alpha 152.24 at code 52, as before |
| The logic bench's reset test counted one unknown output with every output printed as 0 or 1 | Icarus 13 summed `$isunknown` terms in a wrong width | the bench counts each output bit that is neither 0 nor 1 in a loop |
| Every second calibration in the logic bench "finished" after 0.02 us with a wrong code | the bench waited for done, which was still high from the calibration before until the logic cleared it two LO cycles after cal rose | the bench waits for done to fall, then to rise with busy low |

## LO squarer and IF slicer

Met while designing kapnor_losq and kapnor_slicer on their schematics. Figures from scratch copies of benches/losq.sp and benches/slicer.sp run by plain ngspice on the kit's corner files (the same includes that signoff writes, with its .spiceinit), from `signoff sim signoff/kapnor.toml losq slicer --corner tt,ss_cold,ss_hot,ff_hot -j 2` once the cells were in place, and, for the IF amplitude, from a scratch copy of the chain bench with 0.67 and 2 mV of coil emf (about 100 and 300 mV of differential node swing) and the LO moved to 107, 118 and 122.5 MHz, at the four corners.

| symptom | cause | fix |
|---|---|---|
| The first squarer's netlist stopped with "could not find a valid modelname" on its input inverter's PMOS | pfet_01v8_lvt has no bin at L 0.15 um; its shortest length is 0.35 um | input inverter in lvt with the PMOS at L 0.35 um, then in regular Vt (next row) |
| With the lvt input inverter (NMOS 1/0.15, PMOS 2/0.35) clk_lo's duty read 53.7% at ss_cold and 54.6% with the LO at 0.25 V peak, though the input sat within 1% of its switching level | the inverter's output rose 0.61 ns after the input crossed and fell 0.29 ns after it at ss_cold (the long PMOS's gate and the next stage's load); each later stage passed the 0.32 ns on | regular-Vt input inverter, NMOS 1/0.15 and PMOS 3/0.15, and a second inverter built the same way (its series devices always on), so that it switches where the first one's output is centred: 52.3% at ss_cold, 48.9 to 50.1% at the other corners |
| At ss_cold the duty crept from 36.8% to 52% over the first 400 ns after cal rose | the replica's output vm was pulled to vss while off; at 1.4 V and -40 C the replica runs in weak inversion and charged vm and both couplings up through its PMOS over about 80 ns time constants | vm is pulled to vdd while off, and the replica's NMOS, with its full 1.4 V of gate drive, brings it down in about 20 ns; the coupling resistors fell from 100 to 40 kohm (corner 27 MHz, 0.85 of the LO kept at the gates) |
| A 0.45 ns clk_lo pulse at ss_cold the moment cal rose, then nothing for 34 ns | the output AND opened on cal while the second inverter's output was held high by the off state | off state with the first inverter's output held high (sq low), and the output gate g taken from two flops clocked on sq's falling edges, so that g moves only while sq is low; the front end stays on while g is high, so a request that falls lets the running pulse finish. Over two starts and two stops at each corner, no clk_lo pulse was shorter than 4.1 ns; the first pulses after a start at ss_cold are up to 5.5 ns long while vm settles |
| With that loop in place, the operating point with cal and busy low came out with g high and the front end on at ff_hot (240 uA, no LO), and at ss_cold with g at 0.66 V | the flops hold any state while their clock stands still, and with no LO the front end rests at its switching level; so "front end on" was a second DC solution, which a standby bench's transient would have kept | the flops' masters are cleared at once while the request is low and sq is low, and the replica's NMOS is 15% wider than the input inverter's, so its level sits 10 to 20 mV below the input's switching level and with no LO sq rests low: with no request the only DC state is off (2.6 nA at tt, 0.39 uA at ff_hot). The offset moves the duty by about 1% at the bench LO |
| The first slicer (NMOS pair into diode loads with a cross-coupled PMOS pair for hysteresis) put its 16 MHz edges about 12 ns after the crossing at 30 mV, near the sine's peak, and at ss_cold missed periods | the side that the latch held off rose to 1.69 V, and only the pair's current difference, which grows with the overdrive, pulled it back through the 1 V before the latch turned | a mirror-load first stage whose output stays near its balance level, a second stage, and the hysteresis made by a small current that the output steers into the side that holds it |
| With the first stage driving an inverter directly, the trip points sat at +20 and -11 mV at tt and were off by up to 10 mV at ss | the mirror's output balances at the diode's level (about 0.55 V at ss_cold), not at the inverter's switching level, so the inverter wanted an overdrive to switch; the hysteresis current, 1/8 of the tail, gave about 31 mV | a PMOS second stage twice the mirror's size against a sink equal to the tail: with equal inputs it carries exactly the tail's current, so no systematic offset (trip points +2 to +4 and -4 to -6 mV at 0.5 MHz); hysteresis current 1/38 of the reference (0.42/8 um against 2/1 um) |
| At ss_cold the 16 MHz edges still lagged to within a few mV of the 28 mV peak | the input level vb at VDD / 2 (0.68 V at 1.4 V) left the tail 68 mV of Vds, in triode | vb at 0.6 VDD (0.84 V at 1.4 V): lag at most 0.11 of a period at 30 mV and 0.12 at 20 mV |
| The IF pins read up to 172 fF at 0.5 MHz at ff_hot with 0.5 pF couplings and 1 Mohm bias resistors | below a few times the coupling's corner the pin sees the coupling through the bias resistor to vb, nearly all of it | 0.35 pF couplings and 1.5 Mohm resistors (corner about 0.3 MHz): at most 135 fF at 0.5 MHz; at 5 and 16 MHz at most 35 fF off and 94 fF on (on, the operating point holds the comparator balanced between its states, where its gain is the largest) |

## Oscillator (kapnor_osc)

Met while sizing the oscillator on scratch decks of the whole receiver (schematic oscillator, the drawn cells extracted, 50 ps step, one corner at a time), before the osc bench existed; the figures are from those decks, which are not kept.

| symptom | cause | fix |
|---|---|---|
| With its gates on the node, the NMOS pair left its tail about 50 mV (t 0.046 V at tt), and the tail carried 70 of the 119 uA it was mirrored for | the node sits at the LNA's own gate level, so a pair at any useful current density has no room under it for a saturated tail; a tail current source would need a pair about 1.5 mm wide | the tail works in triode as a resistance set by y1, and the amplitude loop acts on y1 |
| The swing ran to 358 to 440 mV at tt with the pair alone | a tail in triode does not limit the pair's mean current, so the pair compresses weakly | rectifiers on the node (MD1, MD2) take current from y1 as the swing grows; they cut the tail near 2 x 3 nVt of peak a side |
| A diff-pair comparator between a rectified level and a reference, and then PMOS rectifiers sharing a tail with their reference, held the swing only at 373 mV | the rectified voltage (about nVt ln I0) grows no faster than such a comparator's input range, and the shared 2 uA tail capped the rectified current | current-mode rectifiers that sink from y1 directly, with a reference 20 times their size holding their common source kn |
| The rectifiers carried 0.12 uA where their reference gave 0.7 uA a unit | at L 0.15 the rectifiers' drains (on y1, 0.56 V) and the reference's (on vdd) differ by 1.2 V of drain-induced barrier lowering | L 0.5 for the rectifiers and their reference |
| The reference gate gr sat at 0.39 V with the node at 0.60 V | the NMOS pseudo-resistor to inp leaked through its junctions to the substrate more than it conducted | back-to-back PMOS with their n-well on inp, so the junction leakage goes to the node |
| The node's common mode moved by -36 mV at ss_cold, +24 mV at ff_hot, when the oscillator started | a pseudo-resistor across each coupling could not hold the drains at the node's DC while off (0.98 V against 0.67 V at ss_cold), and a short PMOS dummy on d1 leaked about 100 nA into the node at ff_hot; 4 pF of coupling then moved the node's common mode, which the gate lines restore only over tens of us | a small switch across each coupling while off (MS1, MS2: d1 held at inn's DC, open while the oscillator runs, about 1 fF of difference to the node), the short PMOS dummy removed |
| The kick that also pulled d2 to vdd added +8.6 mV of common mode at tt | the pseudo-resistor then across CC2 conducted at 1.2 V | the kick pulls d1 alone, to vss; the couplings grew to 3.9 pF so that this alone gives 15 mV |
| The drains sat 73 mV under the node at ff_hot and the node moved by 18 mV | the loads were 18 units of the CMFB diode where the tail was 24 units of its own | loads and tail in the same ratio (24 units each, one unit in the CMFB's diode and tail) |
| ngspice stopped on the kit's parameter check (Vsat, Dsub, Pclm not positive) for nfet_01v8 and pfet_01v8 of W 6 in 3 fingers of L 1 | those widths fall in model bins whose parameters are invalid | repeated units of W 2 (mult) in every mirror |
| The osc bench's transient took 11 minutes at tt for 3.5 us | the whole receiver at a 25 ps step with the LO running | 2.6 us with the last 1 us measured |
| The re-run of the standby bench read 75.8 uA asleep at tt (58.9 before) and 99.5 uA at ff_hot (86.1), against 100 | with the oscillator off its tail reference y1 is held at vss, and current ran from vdd through the reference MDR and, backwards, through the rectifiers into y1 | a switch in MDR's supply (MPS), open while off: 58.9 and 86.6 uA |
| With that switch the swing ran to 618 to 673 mV at tt, ss_cold and ss_hot (osc bench), and the node's common mode moved by 20 mV at ss_cold | MDR's drain and source now move at enable, and its channel lifted its floating gate gr by about 0.4 V, which starved the rectifiers | gr pinned to inp by a switch (MS3) for about 0.3 us from enable |
| Pinning gr to inp while off took alpha to 135 and Rx to 24 kohm at tt (alpha bench) | the switch's 15 kohm in series with gr's 0.4 pF is a loss on the node | MS3 closes only for the pulse after enable, never while the receiver listens |
| With the pin switch an NMOS, the oscillator did not start at ss_cold (osc bench: settled swing 0.17 mV, common mode 37 mV off) | its n+ junction on gr leaked to vss more than the pseudo-resistor conducts at -40 C, and held gr at 0.36 V against the node's 0.67 V, so the rectifiers took the whole tail | MS3 a PMOS in inp's n-well, as the pseudo-resistor |

## Trim bank drivers, edge pre-charge and node hold

Met while giving kapnor_trim its own gate drivers, a pre-charge on each bit's falling edge, a hold of the node's common mode and a ready level (design review R28, R37, R38). Figures from scratch transients of the whole receiver (bit 6 switched off at the code the search finds, no RF), from `signoff sim signoff/kapnor.toml trim_step --corner tt,ss_cold,ss_hot,ff_hot -j 2` (extracted core, the bank from its schematic), or from scratch DC decks of one OTA alone, as stated.

| symptom | cause | fix |
|---|---|---|
| The off level sat at 1.33 V at tt instead of 0.96 V, its stack carrying 113 uA | the edge flag of each bit was named eb0 to eb6, the names of the wake pre-charge's enable nodes, so every NOR output drove voff | new nodes named ed0 to ed6 |
| The node's common mode fell by 0.35 V within 5 ns of bit 6's switch gate falling, and a bit-6 mid-point went to -0.6 V | the switch's channel (about 43,500 um of gate) leaves about 38 pC on each mid-point as it turns off, and 2C couples it to the node | the hold and its sense start at the input's edge, 30 to 50 ns before the switch gates move (an RC of 80 um of poly and 20 x 20 um of MIM between the second and third inverter of each driver) |
| A pre-charge switch with body on its line let other off bits' mid-points fall by up to 0.55 V | the line goes below 0 V while bit 6's channel charge lands on it; the NMOS halves of the first transmission gates then conducted, and a p+ drain over an n-well at -0.5 V is forward biased | PMOS-only switches, lvt L 0.35, body at vdd (200 um for bit 6, scaled with the bit) |
| A regular-Vt pre-charge switch with its body at vdd passed about 0.2 mA with 0.6 V across it | body effect with 0.9 V from source to body | lvt, L 0.35 |
| With the lines held at voff between pre-charges, voff stood 18 mV high for about 1 us after each | the line (5.4 pF) ended the pulse above voff and dumped its charge into it | the lines float between pre-charges |
| The bias for the OTAs' tails, taken straight from vmid, delayed voff's recovery and the tails' own start | 1,100 units of tail gate on vmid (about 20 pF), and a series switch at the tail's foot kicked it | a separate 0.5 uA and 2 uA bias branch (MB1 to MB4, 2.5 uA static), the enable switch above the tail |
| The hold held the node 16 to 40 mV away from its level at tt and ff_hot | its sense node xs was let go while the OTA's enable still kicked it and voff, and the outputs came on unbalanced before the sense was let go | xs gets a twin xr with the same capacitance and switch, the OTA's outputs join the node only after xs is let go, at their drains, so that at the end they stop with no stored charge |
| Both OTAs were dead at ss_cold: the node's common mode rose to 1.4 V and the mid-points stopped at 0.5 V | regular-Vt PMOS diodes need about 1.0 to 1.2 V at ss, -40 C, leaving the NMOS pair in triode (input 1.16 V on a 1.4 V rail) | lvt PMOS diodes and copies, the copies' sources switched, since an lvt PMOS at Vgs = 0 leaks 15 nA/um at ff_hot (a scratch DC deck) |
| The node sat 80 mV high at ff_hot before any edge | the hold's PMOS output switches (L 0.15) leak about 1 nA/um at 85 C into the node, which has only its 0.44 Mohm gate lines | L 0.5 on every device on the node |
| The hold's systematic offset was 14 mV at tt and more at 1.4 V in a DC deck of the OTA alone | its two output paths have one and two mirrors, and their copies sit at other Vds than their diodes | before xs is let go it sits on a node fed by one copy of each output, so that the loop takes the offset out; at ff_hot the copies sit at xs's level and the outputs at the node's, and the bit-0 step still ends 0.118 LSB off: open |
| The pre-charge regulator ended 20 to 90 mV from its level at the slow corners with L 1 mirrors, and oscillated with bit 0's small load | mirror poles under 2 MHz with 30 copies of L 1 devices | L 0.5 and 12 copies (DC offset -4.8, -21, -4.4 and -0.1 mV at tt, ss_cold, ss_hot, ff_hot in a DC deck); at ss_cold it still stops about 265 mV short of its level, and the transient stalls where the hold lets go: open |
| With the lines floating between pre-charges, the trim bench's R_on C read 1.2 ps for bit 0 at tt and 2.4 ps for bit 1 at ss_cold | the sense resistors joined the a and b lines, and each off bit's switch junctions reach its line, so the two sides of every bit met through 120 kohm | the lines held at vss between pre-charges (MRZA, MRZB) |
| After that, the trim bench's small-bit R_on C still read 0.27 to 1.5 ps, changing with unrelated edits (bit 0's conductance step is about 90 nS against a bank of 0.8 uS) | not found: each scratch variant (pre-charge switches, node hold or its sense left off) moved the bank's conductance by 100 to 250 nS, more than the step being measured | none yet; the row, taken at ss_cold, reads 0.71 ps there in the last run: open |
| A pull-down on each OTA's pair source, added so that no node floats when idle, took the standby current to 215 uA at tt | the diodes are held at vdd while idle, so the pair conducted from them into the pull-down | dropped; only the copies' switched supply is pulled down |
| A first trim_step run showed every pin pulse from the previous operating point | ngspice took the pins' dc values for the transient's operating point, not their pwl at time 0, and the dc values were still the end code | the bench sets the pins' dc levels to the start code before each transient |
| The whole receiver's benches ran 3 to 4 times slower with this bank (chain at tt 233 s against about 55 s; alpha 77 s against 23 s; the oscillator bench 20 to 24 minutes a corner; the cal bench did not reach done within 45 minutes at any corner), and trim_step at ss_cold stopped with "timestep too small" 5 ps into the bit-6 step (a scratch run with Gear integration ran and ended 0.34 LSB off 2 us after the edge) | the bank grew from 110 to 532 devices, with two OTAs and a regulator that act during every transient; ss_cold as in the rows above | not taken into the receiver: the receiver keeps the bank without its own drivers, edge pre-charge and ready level, so trim_step and the cal rows stand as not built in the pending list; this bank is kept on its own branch (trim), with trim_step at 0.34 us (tt), 0.39 us (ss_hot) and 0.27 us (ff_hot) from `signoff sim signoff/kapnor.toml trim_step --corner tt,ss_cold,ss_hot,ff_hot` of 2026-12-23, a trim input of 1.5 to 1.7 fF, and trim_tau 0.50 ps (ss_cold) |

## Sign-off time-outs on 8 cores

From `.ci/run` on a clean clone of 2026-12-24 (the receiver's configuration beside the drawn cells' ones, 8 cores), and a rerun of the model and osc benches at tt alone.

| symptom | cause | fix |
|---|---|---|
| The receiver's sign-off ended in errors: model_agreement, model_if_gain and model_image gave no value at any corner, and osc had not finished at tt after 40 minutes | the model command's IF deck runs two 3 us transients of the whole receiver in one ngspice run, 6.3 and 8.4 minutes at tt alone (14.8 in all), the first 10 minutes beside the other benches, against a 20 minute time-out per deck; osc ran 39 to 40 minutes a corner at ss_cold, ss_hot and ff_hot against its 40, and 26 minutes at tt alone | the IF deck's time-out is 60 minutes and osc's 90; no deck, step or row changed |
| After that, CI on the submitted tree did not finish in 120 minutes: the receiver's benches ended 76 minutes in, and its faults were still running 44 minutes later | the sign-off gives each of the receiver's five faults one core, so the oscillator's fault ran the osc bench (26 minutes a corner alone, 35 beside the others) at its four corners one after another; the first clean-clone run's copy took 35 minutes for ss_cold alone | a cell bench, osc_cell: the oscillator with kapnor_bias on a lumped node, about a minute a corner, within 9 mV of the osc bench's swing at every corner; the fault is judged on its row osc_cell_swing_mv (868 to 1474 mV patched), and the osc bench and its rows stay as they were |

## The oscillator's cell bench

From `signoff sim signoff/kapnor.toml osc_cell` at the four corners while giving the oscillator a bench of its own on a lumped node.

| symptom | cause | fix |
|---|---|---|
| With 44 pF across and 8 pF a side, the oscillation died at tt and ss_cold (0.15 mV after 2.6 us) and the node's common mode fell 114 mV within 2 ns of osc_en and then rose to 0.74 V | too little capacitance to vss: the drains' step at enable reaches the node through the 3.9 pF couplings, and 8 pF a side left a third of it on the node, where the receiver's node has about 61 pF to vss for both sides together (AC with a common-mode test current, bank at code 0) | 30 pF a side and 36.3 pF across; the swing then lies within 9 mV of the osc bench's at every corner |
