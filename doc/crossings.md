# Crossings

The four signed-off corners pair slow transistors with slow passives and fast with fast. The specification also asks
for each block's shortest bench at the corners where process, resistors and capacitors, supply and temperature cross,
run once outside CI. Every bench of the receiver was run at five such corners.

| corner | process | res and cap | supply | temperature |
|---|---|---|---|---|
| x1_hot | ss | low | 1.4 V | 85 C |
| x1_cold | ss | low | 1.4 V | -40 C |
| x2 | ff | nominal | 1.4 V | 85 C |
| x3_hot | ff | high | 1.8 V | 85 C |
| x3_cold | ff | high | 1.8 V | -40 C |

## How it is run

benches/crossings.toml includes signoff/kapnor.toml, so it uses the same cells, benches and rows, with the locked
limits behind them, and adds the five corners. It lives outside signoff/ because CI runs every configuration there.

    make crossings

runs

    signoff sim benches/crossings.toml alpha trim core_gain lna_noise lna_cmfb gain_window mixer_cmfb \
      bias_startup headroom chain burst alpha_sag nf --corner x1_hot,x1_cold,x2,x3_hot,x3_cold \
      --samples 0 -j 2 --out build/crossings

and prints the table below with scripts/crossings_table.py from build/crossings/spec/values.csv. The target exits
non-zero while a row is missed. `--corner` puts the crossing corners in place of each row's own, so every row is judged
at all five. `--samples 0` leaves out the rows with mismatch samples (core_gain, conv_gain and headroom_mismatch):
no mismatch was run at the crossings, and the project's core_gain_corners and conv_gain_corners rows stand in. Three
locked rows are stated at typical alone (supply_current, function_tt, nf_stretch); their figures are shown for
information.

It was first run on 2026-12-22 on the schematic and missed two rows at x1_hot (below). After the mend it was run again
on the drawn core, and a last time on 2026-12-23 after the wake pre-charge was added to the trim bank (doc/modes.md):
every row is met at every crossing in both later runs. The table is the last run's.

## Results

Last run, `make crossings` of 2026-12-23, with the drawn core's extraction (layout/kapnor_core.tcl, kapnor_core's
`layout` key) and the other blocks on the schematic. All 65 runs finished without an ngspice error.

| row | limit | x1_hot | x1_cold | x2 | x3_hot | x3_cold |
|---|---|---|---|---|---|---|
| nf | at most 1.5 dB | 0.4897 met | 0.2631 met | 0.6062 met | 0.7134 met | 0.3742 met |
| alpha | at least 140 | 151.4 met | 152 met | 152.4 met | 150.3 met | 150.4 met |
| gain_window | at most 3 dB | 1.587 met | 1.587 met | 1.363 met | 1.452 met | 1.452 met |
| supply_current (typical only) | at most 5 mA | 3.51 | 2.442 | 2.438 | 2.129 | 1.593 |
| nf_stretch (typical only) | at most 0.9 dB | 0.4897 | 0.2631 | 0.6062 | 0.7134 | 0.3742 |
| node_loss | at least 40 kohm | 80.56 met | 113 met | 92.05 met | 81.51 met | 105.9 met |
| lna_noise | at most 3 nV/rtHz | 2.483 met | 1.585 met | 2.576 met | 2.572 met | 1.653 met |
| trim_tau | at most 1 ps | 0.6798 met | 0.4368 met | 0.5782 met | 0.5173 met | 0.3608 met |
| trim_bank | at least 200 kohm | 202.6 met | 285.2 met | 282 met | 444.8 met | 742.4 met |
| function_tt (typical only) | at least 34 dB | 47.78 | 48.29 | 44.39 | 45.19 | 45.55 |
| lna_cmfb_pm | at least 60 deg | 114.9 met | 114.3 met | 111.9 met | 105.7 met | 101.9 met |
| mixer_cmfb_pm (a) | at least 60 deg | 82.27 met | 86.89 met | 89.03 met | 91.36 met | 96.41 met |
| bias_startup | at most 10 us | 0 met | 0 met | 0 met | 0 met | 0 met |
| headroom | at least 50 mV | 100.2 met | 108.8 met | 170.2 met | 182.5 met | 133.8 met |
| if_cm | at least 0 V | 0.1368 met | 0.1675 met | 0.2802 met | 0.313 met | 0.3031 met |
| core_gain_corners | at least 32 dB | 37.2 met | 37.42 met | 34.06 met | 34.24 met | 34.8 met |
| conv_gain_corners | at least 34 dB | 47.78 met | 48.29 met | 44.39 met | 45.19 met | 45.55 met |
| core_input_lossy | at least 0 uS | 1.21 met | 1.286 met | 0.9641 met | 0.8469 met | 0.9003 met |
| alpha_sag | at least 140 | 151.4 met | 152 met | 152.4 met | 149.4 met | 150.4 met |
| blank_peak | at most 200 mV | 11.69 met | 111.3 met | 2.572 met | 1.079 met | 0.8639 met |
| blank_recovery | at most 5 us | 0 met | 0 met | 0 met | 0.1626 met | 0.2439 met |

(a) From `signoff sim benches/crossings.toml mixer_cmfb --corner x1_hot,x1_cold,x2,x3_hot,x3_cold --samples 0` of
2026-12-24, with the core, mixer, low-pass and bias extracted.

Other figures that the benches print, with no row: the trim code found by the alpha bench (102, 104, 53, 15, 18 in
the order of the table), the IF-referred noise figure estimated from .noise (0.83, 0.47, 1.05, 1.21, 0.66 dB) and alpha
after the burst's release (150.5, 147.4, 149.8, 143.5, 153.2). A blank_recovery of 0 means that the core gain was
already within 1 dB of its final value in the first window after tx_blank fell. The gain_window bench sweeps supply
and temperature itself at the corner's process and passives, so x1_hot and x1_cold (and x3_hot and x3_cold) read the
same window.

## First run: two misses, the LNA cascode out of saturation at x1_hot

The first run (schematic, before the mend) missed headroom (-5.1 mV against at least 50) and gain_window (3.24 dB against at most 3) at x1_hot; every other row was met at every crossing. Both misses have one cause. At x1_hot the LNA cascode (xcore.xlna.xm2p and xm2n) has Vds - Vdsat of -5.1 mV, so it is in triode. The gain_window bench shows the same point as its lowest core gain, 36.33 dB at 1.4 V and 85 C against 39.56 dB at 1.8 V and 27 C. Every other point of that sweep lies between 38.06 and 39.56 dB. The cascode in triode also raises the core's share of the node loss to 10.6 uS (2.0 to 3.5 uS at the other crossings), which is why node_loss reads its lowest here (54.2 kohm).

The corner puts slow, hot devices with low resistors on the low rail, a combination that the signed-off corners keep apart. The headroom bench's operating point was read at ss_hot and x1_hot (scratch copies of the bench's deck with more prints, schematic):

| | ss_hot (res high) | x1_hot (res low) |
|---|---|---|
| bias reference current (xmcd) | 8.9 uA | 14.0 uA |
| LNA current a side (xm1p) | 0.58 mA | 0.92 mA |
| PMOS load current and Vsg (xm3p) | 0.28 mA, 0.87 V | 0.46 mA, 1.00 V |
| LNA output common mode | 0.52 V | 0.39 V |
| cascode gate (ib_cas) | 0.915 V | 0.993 V |
| cascode source (xp) | 0.219 V | 0.242 V |
| cascode Vds, Vdsat | 0.299 V, 0.122 V | 0.145 V, 0.153 V |
| input device Vds - Vdsat | 137 mV | 152 mV |

The constant-gm bias sets gm as the inverse of a poly resistor, so its current goes as 1/(mobility R^2). Slow, hot devices with low resistors draw the most, here 58% more than at ss_hot. The PMOS loads take the output common mode to VDD less their Vsg, and with half of that larger current at 1.4 V the output falls to 0.39 V. The cascode gate is a diode drop plus the reference current times a poly resistor (RCS), so it rises with the same current. The output falls and the cascode source rises, and the cascode is squeezed between them while the input device still has 152 mV of room.

The mend widens the LNA's PMOS loads (xm3p, xm3n) from 24/0.5 to 36/0.5 um. That lowers their Vsg at a given current and gives the room back to the cascode, without taking any from the input device. Shortening RCS to lower the cascode gate also works, but it moves the room from the cascode to the input device, which then sets the margin at ss_cold. Both were tried on scratch copies of the netlist under /tmp (the schematic is unchanged), at the four signed-off corners and the five crossings. The column "now" is the unchanged schematic, from this run and from the same benches at the four signed-off corners run alongside it:

| figure, worst over the 9 corners | now | RCS L 20 to 14 um | PMOS loads 36/0.5 um |
|---|---|---|---|
| headroom | -5.1 mV (x1_hot) | 57.7 mV (x1_hot, cascode) | 77.0 mV (x1_hot, cascode) |
| headroom at ss_cold | 102.2 mV | 62.6 mV (input device) | 102.9 mV |
| headroom_mismatch, 10 samples at tt | 139.6 mV | 81.6 mV | 140.6 mV |
| gain_window | 3.24 dB (x1) | 2.19 dB (x1) | 1.79 dB (x1) |
| core_gain_corners | 34.12 dB (x2) | 34.15 dB (x2) | 33.92 dB (x2) |
| node_loss at x1_hot | 54.2 kohm | 68.0 kohm | 78.3 kohm |
| node_loss at ss_hot | 80.4 kohm | 75.7 kohm | 80.9 kohm |
| lna_noise | 2.60 nV/rtHz (x2) | 2.59 nV/rtHz (x2) | 2.63 nV/rtHz (x2) |
| lna_cmfb_pm | 110.7 deg (x3_cold) | 109.2 deg (x3_cold) | 104.0 deg (ss_hot) |
| nf | 0.71 dB (x3_hot) | 0.71 dB (x3_hot) | 0.72 dB (x3_hot) |
| core_gain at ff_hot | 36.10 dB | 36.16 dB | 35.87 dB |

With the wider loads, chain read 48.72 dB and 2.47 mA at tt, 48.18 dB at x1_hot and 44.25 dB at x2 (scratch, schematic). burst, alpha_sag and mixer_cmfb were not rerun with either change. The wider loads cost about 0.2 dB of core gain at the fast corners, most likely through their extra capacitance at the LNA outputs. The wider loads were taken (xschem/kapnor_lna.sch, then drawn as 4 fingers of 9 um a side).

## Close to a limit

The trim bank meets its row at x1_hot by 1.3% (202.6 kohm at code 104). The switches are slow at 1.4 V and 85 C, and
cap low calls for the range bit and most of the bank; their R_on C is 0.68 ps there, and 0.82 ps at ss_hot, where cap
high needs only a few bits on and the bank reads 694 kohm. The wake pre-charge's node hold leaks a little where it is fast and hot: the bank at x3_hot read 696 kohm before it and 445 kohm after, and 333 against 282 kohm at x2. The architecture's share of 0.5 ps at ss, 1.4 V, 85 C
is not met; the locked trim_tau row (at most 1 ps at ss_cold) and trim_bank (at least 200 kohm) are. In a scratch trial
on the first run's schematic the switches were made 1.4 times wider, with each Cfix unit cut from 28.77 to 27.9 um
square to take up their larger off-state capacitance: 254.6 kohm at x1_hot and tau 0.57 ps, alpha at least 148.4 at all
nine corners, but the steps shrank by about 15% and the trimmed codes spread from 4 to 120 of 0 to 127, leaving little
range for mismatch. The bank was left as it is.

The core gain is lowest at x2 (34.06 dB) and x3_hot (34.24 dB), about 2 dB over the 32 dB row. There the LNA draws
about 1.0 mA with gm1 of 9.2 mS a side (first run); why the constant-gm bias holds the gain less well at the fast
corners with nominal and high resistors is not traced. lna_noise is at its worst there as well (2.58 nV/rtHz against 3).

The supply current reaches 3.51 mA at x1_hot, for the bias reason given above. The row states it at typical, where it
reads 2.47 mA.
