Design review
=============

The receiver's plan was reviewed before any circuit was designed (findings R1 to R9), and again when the
whole receiver first ran at typical (R10 to R19), and a third time once every row was met at every corner with the core
drawn (R20 to R27). D1 and D2 came from later checks of a bench deck and of the documents, D3 from CI's time. A second reading of the plan, "Cases from a second review of the plan", added three cases (C1 to C3).
Each row gives the failing case, its severity, what the design does about it, and the bench and figure
that cover it. Figures are from ``signoff run signoff/kapnor.toml`` of 2026-12-23 at the four corners of the
locked limits (tt; ss_cold; ss_hot; ff_hot), in which the LNA and gain stage (kapnor_core) are simulated from
the extraction of their drawn layout and every other block from its schematic, unless the row names another
run; R23 and R27 quote the later run of the same day with the mixer, low-pass and bias drawn and extracted too, and
the README's results table gives every row's worst figure in both runs. Other runs named: ``make wake``,
``make sag`` and ``make burst-standby`` (doc/modes.md), ``make crossings`` (doc/crossings.md),
``make ifcorner``, or a bench with ``--schematic`` for the schematic's figures beside the extracted ones.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - the range bit's switch loads the node with omega^2 tau C; 0.85 ps with 12.7 pF on gives 155 kohm
     - high
     - 7-bit bank; off junctions counted in the steps; switch R_on C 0.54 ps at ss_cold and 0.82 ps at ss_hot, so the architecture's 0.5 ps share at ss_hot is not met, while the locked rows are (a 1.4 times wider switch was tried: doc/crossings.md)
     - trim: tau_ps 0.54 (ss_cold), bank_kohm 272.5 worst (ff_hot), 202.6 kohm at the crossing x1_hot (ss, res and cap low, 1.4 V, 85 C)
   * - R2
     - PMOS loads take 1.3 to 1.45 V of Vsg at ss, -40 C and leave the input device nothing
     - high
     - lvt PMOS loads carrying half the current, poly bleed resistors, Rcf to the load gates
     - headroom: margin_mv 96.3 mV worst (ss_hot, gain-stage tail), 122.4 mV worst of 10 mismatch samples at tt; 100.2 mV at the crossing x1_hot after the LNA loads were widened to 36 um (it read -5.1 mV there with 24 um, doc/crossings.md)
   * - R3
     - the LNA's CM loop has about 50 degrees with its gate pole under crossover
     - medium
     - short lvt loads behind Rcf, gate pole well above crossover
     - lna_cmfb: pm_deg 101.9 worst (ss_cold, extracted core)
   * - R4
     - the mixer folds the image band's noise; the LNA budget sat on its 3 nV/rtHz limit hot
     - medium
     - 400 um lvt input pair, 13.6 mS a side at tt
     - lna_noise: 2.55 nV/rtHz worst (ff_hot); nf: nf_db 0.70 worst (ss_hot); nf_if_db, an estimate from
       .noise with both sidebands, 1.17 dB at ss_hot (extracted core)
   * - R5
     - Rx derived from alpha turns half an LSB of detuning into a tenfold error
     - medium
     - rx_kohm read as 1/Re(Y) with the coil removed and a current driven into the node
     - alpha: rx_kohm; the same lines read a known 50 kohm across an ideal tank within 1%, detuned by half
       an LSB too (tests/test_node_admittance.py)
   * - R6
     - tank straps and long poly lines lose far more than the kit's models show
     - high
     - tank straps, plates and via fields as named estimates (R16); every poly line at the node as 8 separate
       segments
     - alpha: rx_kohm 81.5 kohm worst (ss_hot, extracted core), with each block's share printed
   * - R7
     - a transmit pulse (54 mV emf) would ring the node to about 8 V
     - high
     - lvt blanking switch across inp-inn with MOS-diode clamps; the node keeps its DC level
     - burst: node_peak_mv 112 mV worst (ss_cold) against the project's 200 mV, about 1 mV at tt and ff_hot
   * - R8
     - wake-up after the rail returns is slow and untested
     - medium
     - pre-charge in kapnor_trim (new pin ib_lna): per off bit and side an enable, a limiter mirrored from the
       off level's diode and a switch on a timer charge the mid-points from voff with under 1 uA a side, while a
       node hold (lvt 20/0.35 from ib_lna to inp and inn) keeps the node at the LNA gate level until a slower
       timer lets go; at DC the switches sit at Vgs = 0 (regular Vt) and the hold's gate is 0.24 to 0.51 V above
       its source
     - wake (``make wake``, extracted core, 1 us ramp): LNA current within 1% after 95 us (tt), 222 us (ss_cold),
       363 us (ff_hot) and 515 us (ss_hot), against 1504 to 3767 us without the pre-charge; 49 to 81 us later with
       the 100 us ramp; overshoot 15.7% worst (ss_cold; 22.9% before); off mid-points within 10 mV after 38 to
       191 us (537 us at ss_hot, relaxing from above); alpha at least 148 from 300 us at every corner. Cost: trim
       bank 272.5 kohm at ff_hot (291.2 before), node loss within 0.02% at ss_hot. Sag (``make sag``): core gain back within 1 dB at once and LNA current within 1% in 6.6 us at most, as before. The 0.5 ms aim is
       missed at ss_hot (and ff_hot is at 363 us): the held node sits 1.1 mV (0.8 mV) above its settled level;
       listed in doc/modes.md with its cause; no limit of the specification bears on it
   * - R9
     - the IF common mode has no room at ss, 1.4 V
     - high
     - AC-coupled lvt followers with body tied to source
     - headroom: if_cm_room_v 0.19 V worst (ss_hot); 0.14 V at the crossing x1_hot
   * - R10
     - back-to-back PMOS pseudo-resistors leave the LNA gates at 1.5 mV; the core is off
     - high
     - 8-segment res_high_po line a side (8 x L 60 um, 0.35 um wide) from the replica to each gate
     - chain: function_tt 48.4 dB at tt; conv_gain_corners 46.5 dB worst (ss_hot); headroom prints lna_gate_error_mv, gates within 1.05 mV of the replica (ss_hot)
   * - R11
     - node loss at ss_hot sits on its 40 kohm limit
     - high
     - budgeted at ss_hot; Cfix fed from both ends (R16); cross-coupled 80 fF neutralisation MIMs in the LNA take the core's share from 9.3 to 2.2 uS at ss_hot
     - alpha (every corner): rx_kohm 81.5 kohm worst (ss_hot, extracted core; 80.9 on the schematic), aim 50; prints g_cfix_us, g_trim_us, g_blank_us, g_core_us and their sum beside 1/Rx; project row core_input_lossy holds the core's share above 0 from 1 MHz to 10 GHz (0.91 uS least, ss_hot), with a planted fault (neutralisation typed 200 fF) that it catches
   * - R12
     - a held trim code detunes the tank as the rail sags: alpha 107 at ss
     - high
     - the off level is made in the bank from a bias current through two diodes in weak inversion (0.75 to 1.19 V over corners, 7 to 11 mV of rail dependence)
     - alpha_sag (project row, at least 140): 148.9 worst (ss_hot), from 101.3 before the fix
   * - R13
     - the blanking switch is weak at ss_cold (15.5 ohm)
     - medium
     - none needed for the row: the node keeps its DC level and peaks at 112 mV, under the project's 200 mV
     - burst: node_peak_mv, blank_recovery at every corner
   * - R14
     - a core drawn as two cells misses their coupling (1 fF costs 19 uS)
     - high
     - kapnor_core is drawn as one cell (layout/kapnor_core.tcl) with its input and interstage wiring; the gain-stage outputs leave about 180 um from inp and inn, and the extraction has no capacitance between them
     - extracted core, every corner: node_loss 81.5 kohm worst (ss_hot; 80.9 on the schematic), the core's share 2.10 uS there (2.12 on the schematic), alpha 149.8 worst (ss_hot), nf 0.70 dB worst (ss_hot), core_input_lossy 0.91 uS
   * - R15
     - pulling the node to vss while blanking takes 75 to 170 us to recover
     - medium
     - the node is never pulled to vss
     - burst: recovery_us 0.16 us worst (tt) against the project's 5 us
   * - R16
     - the kit's MIM model has no plate resistance
     - medium
     - each half of Cfix fed from both ends; met5 straps, met5 plane spread, via4 and via3 fields (the kit's via resistance with its corner and temperature terms), met3 plate spread and straps, each a named geometry beside the capacitor
     - alpha: g_cfix_us 8.63 uS at ss_hot (13.76 before), 4.32 uS at tt, 2.86 uS at ff_hot
   * - R17
     - LNA benches cannot reach a drawn core
     - medium
     - cms and cmg are ports of the drawn kapnor_core; lna_noise and headroom read the extracted devices by name, held to their nets by tests/test_probes.py
     - extracted core: lna_cmfb_pm 101.9 deg worst (ss_cold), lna_noise 2.55 nV/rtHz worst (ff_hot); input_noise in signoff/kapnor_core.toml (README)
   * - R18
     - one-way pull-ups let off bits creep after a disturbance
     - medium
     - each off mid-point is held by a short PMOS in weak inversion from that level, gate set by a replica: it sources about 1.7 times the worst leakage and sinks whatever lifts a mid-point
     - alpha_sag 148.9 worst (ss_hot); burst prints alpha_after once released (144.5 to 153.2 over the crossings, 148.9 at ff_hot)
   * - R19
     - a bias line drawn as one serpentine hides its loss
     - medium
     - the gate-bias line is drawn as 8 separate res_high_po_0p35 bars a side (L 60 um), jumpered in metal 1
     - the extraction holds 16 separate L 60 um devices; alpha's g_core_us on the extracted core beside the schematic's: 2.52 / 2.39 (tt), 2.30 / 2.29 (ss_cold), 2.10 / 2.12 (ss_hot), 2.83 / 2.63 (ff_hot) uS
   * - C1
     - LNA and gain stage extracted apart never show the output-to-tank coupling
     - high
     - the same as R14: one drawn cell
     - as R14
   * - C2
     - a held code detunes the tank as the rail sags, while every bench trims again
     - high
     - the same as R12
     - alpha_sag: 148.9 worst (ss_hot), from 101.3 before the fix
   * - C3
     - the blanking switch barely turns on at ss, -40 C and 1.4 V, so the node rings up to the clamps
     - medium
     - partly wrong: the lvt switch conducts (the review of the first circuit read 15.5 ohm), and the burst bench shows the node peaking at 112 mV, not 0.7 V;
       the suggested pull to vss is not taken (see R15)
     - burst: blank_peak and blank_recovery, project rows at every corner
   * - R20
     - the model bench reads each stage's gain and output impedance in place on the transistor chain and solves gm from
       them, so the model agrees with the transistors (0.003 to 0.014 dB) whatever its equations say, while its
       compression and blanked peak are off by up to a factor of 3
     - high
     - closed: every parameter comes from a deck of its block alone, biased by kapnor_bias at the corner, with its
       ports driven or shorted through 10 nF (benches/model/tank_block.sp, core_block.sp on the core's extraction,
       mixer_block.sp, lpf_block.sp): each stage's short-circuit transconductance, its output admittance with its input
       grounded, its input admittance and its reverse coupling, each carried by its module in model/kapnor.va, so the
       model chain composes the loading itself; the LNA's load is split from the gain stage's input by shorting the gain
       pair's gates; the current limits come from each stage's short-circuit current, the mixer's switch from its
       conversion with the bench LO and its output admittance with the LO running. Without the reverse couplings the
       composed chain read 0.125 dB high at tt; with the steered quad's output admittance the IF read 0.64 dB high at
       ff_hot (doc/failures.md). The receiver deck gives only the trim code and the node's DC level
     - model_agreement: gain_error_db 0.002, 0.015, 0.100, 0.064 dB (tt, ss_cold, ss_hot, ff_hot), alpha within 0.02;
       the rows of R26; the planted gain-load fault moves the model's r_load from 1.185 to 0.627 kohm at tt (datasheet,
       section Behavioural model). ``make records`` of 2026-12-23 on these cards: the model's 1 dB point 4.0 to
       6.2 mV against the transistors' brackets of 1 to 8 and 8 to 48 mV, 2.05 to 2.71 dB more compression at 48 mV
       (its LNA is linear and its gain stage, fitted with the output shorted, compresses more than in place), and
       the blanked peak 0.30 to 0.90 times the transistors' (doc/model_records.md)
   * - R21
     - ``make chain`` on a fresh clone stopped at once (no drawn core built), and after ``make layout`` it ran 4 min 41 s
       because it also ran the conversion gain's 8 mismatch samples; burst, wake, sag and devices stopped the same way
     - medium
     - every target that simulates the receiver (chain, burst, burst-standby, wake, sag, devices, ifcorner, crossings,
       plots, records) builds the drawn core first, and records the model too; the main job runs the chain at tt with
       ``--samples 0``
     - ``make chain`` on a fresh clone with nothing run before (2026-12-23): netlists, layout and the chain at tt in 64 s of wall time, 48.4 dB
   * - R22
     - core_noise (the drawn core's locked row) and lna_cmfb loaded the gain stage with 1 pF, 50 fF and 100 kohm a side
       labelled a bench model
     - medium
     - both benches, and lna_noise too, load the gain stage as kapnor_rx does: 12 fF of wire a side, the mixer's own
       netlist with its common-mode loop closed, the low-pass and followers and 1 pF a side of IF load, the LO pins at
       0 V behind 50 ohm (the quad balanced, as at the LO's zero crossing)
     - schematic core, before and after the load alone (``signoff sim`` of both decks at the four corners): core_noise
       2.056 / 1.558 / 2.448 / 2.639 nV/rtHz both (tt / ss_cold / ss_hot / ff_hot); lna_cmfb_pm 116.78 / 115.36 /
       113.18 / 128.35 deg before and 116.78 / 115.37 / 113.19 / 128.36 after. Extracted core in the run above:
       core_noise 2.05 / 1.60 / 2.50 / 2.58 nV/rtHz (``signoff run signoff/kapnor_core.toml``), lna_cmfb_pm 104.7 / 101.9 /
       102.4 / 118.1 deg with its crossover at 221 / 237 / 204 / 165 MHz, after XCC moved onto the cascodes' own gate net (R24)
   * - R23
     - the IF path's corner moves from 9.5 to 17 MHz over the corners and is stated nowhere; the low-pass is specified at
       12 MHz
     - low
     - none needed in the circuit; bench if_corner (LO steered by a floating 0.8 V across the quad's gates, an AC current
       into the mixer's outputs, ac sweep to ifp/ifn with the IF load) prints the corner and the droop at 5 MHz, both
       taken against the pass band's peak, because the followers' AC coupling puts a lower corner at 259 to 410 kHz
       and a 1 MHz reference sits on its skirt
     - ``make ifcorner`` (extracted core): f3db_mhz 11.79 / 9.55 / 9.29 / 15.34 MHz, droop_5mhz_db 0.56 / 0.91 / 0.97 /
       0.27 dB (tt / ss_cold / ss_hot / ff_hot); with the mixer, low-pass and bias extracted too: 11.16 / 9.09 / 8.85 /
       14.45 MHz and 0.64 / 1.02 / 1.08 / 0.33 dB, the extraction adding about 176 fF from each pole node to vss (the
       MIM top-plate contact over the bottom plate, beside the MIM's model); the datasheet states both sets
   * - R24
     - standby with ib_cas pulled to vss starves the LNA's replica: ib_lna and the node rise toward the rail, the
       blanking switch loses its drive, and the node needs about 94 us to come back
     - high
     - the main cascodes XM2P/XM2N have a gate net of their own, cas, with XCC on it as their AC ground: a pfet_01v8_lvt
       pass switch from ib_cas while pd is low and an nfet_01v8 pull-down while pd is high, drawn in kapnor_core; the
       replica and the cascode diode keep ib_cas; kapnor_bias cuts and holds down the gain, mixer and follower outputs,
       and the mixer holds its output common mode at its reference while pd is high, so the IF common mode stays in
       its room on wake. A planted fault puts the pull-down on ib_cas in schematic and layout
     - project rows at every corner in the run above: standby_node_dc 0.009 mV worst (ss_hot); standby_current 86.4 uA
       worst (ff_hot); standby_wake 1.0 us worst (ss_cold). The planted fault reads 725 to 1276 mV of node shift and is caught. ``make
       burst-standby`` at ss_cold (pd high): node peak 112.9 mV against 112.0 mV awake (doc/modes.md)
   * - R25
     - a drawn tank's capacitance-only extraction holds only the loss typed into it: one unmarked 10 x 20 um met3 jumper
       (127 mohm at 85 C) would take the node from 81.5 to 29.7 kohm while drc, lvs and an extracted node_loss pass
     - high
     - the tank stays on its schematic, with its straps, plate spreads and via fields as named estimates beside Cfix:
       its figure is metal loss, which Magic's capacitance-only extraction cannot see (metal outside a resistor marker
       extracts as a perfect wire) and its resistance extraction fails on a cell with no MOS. The trim bank and the
       blanking switch stay schematic too, because their thousands of 5 um fingers, each kept as a device by the
       extraction, would slow every transient bench tens of times
     - none beyond the alpha bench's Cfix share, g_cfix_us 8.63 uS at ss_hot
   * - R26
     - composed in-place parameters still reproduce the RF chain almost by identity, and the mixer and low-pass enter the
       locked comparison only as a load: a v_switch fit doubled at ff_hot would move every IF record by 2.4 dB and no row
     - high
     - closed: project rows model_if_gain and model_image, each within 1 dB at every corner, run by the model bench from
       its own transient of each whole chain (benches/model/rx_if.sp on the transistors, model_if.sp on the model; the
       same emf, LO and 0.1 ns step; scripts/ifgain.py); no parameter is fitted to either. The image is a ratio through
       the same IF path, so it holds the tank and the RF stages, and the conversion gain holds the mixer and low-pass:
       with v_switch doubled by hand in the model bench's cards of 2026-12-23 (a scratch run of model_if.sp against the
       same transistor records), the IF gain error moves to -0.92, -0.77, -0.98 and -1.26 dB and the image error by
       under 0.01 dB, so the row fails that slip at ff_hot alone
     - model_if_gain: if_gain_error_db -0.164, -0.081, -0.037, -0.300 dB (emf to IF 91.70, 89.94, 89.84, 90.63 dB on
       the transistors); model_image: image_error_db -0.010, -0.004, -0.010, -0.019 dB (image -27.13 to -27.49 dB);
       doc/model_records.md says where the long records still differ
   * - R27
     - a planted circuit fault stops reaching the simulation once its cell is drawn: the low-pass fault patches only its
       schematic and builds with ``make netlist``
     - medium
     - closed: every planted circuit fault in a drawn cell patches its Magic script as well as its schematic and builds
       with ``make netlist layout``: the core's (neutralisation_oversized, gain_load_short, standby_pulldown_on_ib_cas)
       and, since the low-pass is drawn, lpf_level_resistor, which types RLV 140 um long in xschem/kapnor_lpf.sch and in
       layout/kapnor_lpf.tcl alike. The layout faults (the core's cascode_last_via, the bias's bias_vr_track_short, one
       finger of the multiplier's 4x side left off vr) patch the script alone and build with ``make layout``
     - the faults check in CI, in the run with the mixer, low-pass and bias drawn: the receiver's four faults caught
       (lpf_level_resistor by if_cm; on a patched copy the headroom bench at ss_hot reads an IF common-mode room of
       -0.40 V against +0.20 V), the core's and the bias's layout faults caught by lvs
   * - D1
     - the mixer CMFB deck's current-injection ratio had its sign flipped, reading about 150 deg
     - medium
     - ratio corrected; a known two-pole loop tests the deck's break and expressions
     - mixer_cmfb pm_deg 87.5, 99.8, 95.3, 77.9 (2026-12-24); tests/test_mixer_cmfb_formula.py
   * - D2
     - documents overstated four conditions: the trim code held over temperature, blank recovery after any blank, LNA noise on the chip's own bias, clk_if clean at ff_hot
     - medium
     - each condition stated where the figure stands
     - none: documents alone
   * - D3
     - the oscillator's planted fault ran the whole receiver's osc bench at four corners one after another on one core, about two hours, and CI overran
     - high
     - the fault is judged on osc_cell, the oscillator alone on a lumped node, about a minute a corner
     - osc_cell_swing_mv 192.0, 98.0, 170.9, 208.1 mV; 868 to 1474 mV patched (2026-12-24)
