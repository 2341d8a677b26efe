# Crossings

The four signed-off corners pair slow transistors with slow passives and fast with fast. The specification also asks for each block's shortest bench at the corners where process, resistors and capacitors, supply and temperature cross, run once outside CI. We ran every bench of the receiver at five such corners on the schematic. Nothing is drawn yet, so no figure here comes from an extracted layout.

| corner | process | res and cap | supply | temperature |
|---|---|---|---|---|
| x1_hot | ss | low | 1.4 V | 85 C |
| x1_cold | ss | low | 1.4 V | -40 C |
| x2 | ff | nominal | 1.4 V | 85 C |
| x3_hot | ff | high | 1.8 V | 85 C |
| x3_cold | ff | high | 1.8 V | -40 C |

## How it was run

benches/crossings.toml includes signoff/kapnor.toml, so it uses the same cells, benches and rows, with the locked limits behind them, and adds the five corners. It lives outside signoff/ because CI runs every configuration there. The run was made on 2026-12-22 with

    make crossings

which runs

    signoff sim benches/crossings.toml alpha trim core_gain lna_noise lna_cmfb gain_window mixer_cmfb \
      bias_startup headroom chain burst alpha_sag nf --corner x1_hot,x1_cold,x2,x3_hot,x3_cold \
      --samples 0 -j 2 --out build/crossings

and leaves signoff's table in build/crossings/spec/table.md. All 65 runs (13 benches at 5 corners) finished without an ngspice error, in about five minutes on two cores. The target exits non-zero, because two rows are missed.

`--corner` puts the crossing corners in place of each row's own, so every row below is judged at all five by signoff. `--samples 0` leaves out the rows with mismatch samples (core_gain, conv_gain and headroom_mismatch), so no mismatch was run at the crossings. The project's core_gain_corners and conv_gain_corners rows hold the same limits at every corner, and they stand in here. Three locked rows are stated at typical alone (supply_current, function_tt, nf_stretch). Their figures are listed for information and bind nothing at these corners.

## Results

Schematic, `make crossings` of 2026-12-22. Each cell gives the figure and whether it meets the row's limit.

| row (figure) | limit | x1_hot | x1_cold | x2 | x3_hot | x3_cold |
|---|---|---|---|---|---|---|
| alpha (alpha.alpha) | at least 140 | 147.3 met | 153.5 met | 151.0 met | 151.6 met | 152.4 met |
| node_loss (alpha.rx_kohm) | at least 40 kohm | 54.2 met | 111.6 met | 93.4 met | 82.5 met | 106.2 met |
| trim_tau (trim.tau_ps) | at most 1 ps | 0.68 met | 0.44 met | 0.58 met | 0.52 met | 0.36 met |
| trim_bank (trim.bank_kohm) | at least 200 kohm | 202.7 met | 285.2 met | 333.4 met | 696.1 met | 742.9 met |
| core_gain_corners (core_gain.gain_db) | at least 32 dB | 36.33 met | 38.21 met | 34.12 met | 34.34 met | 34.68 met |
| lna_noise (lna_noise.vn_nv) | at most 3 nV/rtHz | 2.42 met | 1.54 met | 2.60 met | 2.60 met | 1.68 met |
| lna_cmfb_pm (lna_cmfb.pm_deg) | at least 60 deg | 129.1 met | 127.4 met | 124.4 met | 114.6 met | 110.7 met |
| gain_window (gain_window.window_db) | at most 3 dB | **3.24 missed** | **3.24 missed** | 1.29 met | 1.33 met | 1.33 met |
| mixer_cmfb_pm (mixer_cmfb.pm_deg) | at least 60 deg | 150.4 met | 148.9 met | 156.2 met | 156.2 met | 157.1 met |
| bias_startup (bias_startup.settle_us) | at most 10 us | 0 met | 0 met | 0 met | 0 met | 0 met |
| headroom (headroom.margin_mv) | at least 50 mV | **-5.1 missed** | 108.5 met | 168.8 met | 183.7 met | 135.5 met |
| if_cm (headroom.if_cm_room_v) | at least 0 V | 0.137 met | 0.168 met | 0.280 met | 0.313 met | 0.303 met |
| conv_gain_corners (chain.conv_gain_db) | at least 34 dB | 46.91 met | 49.08 met | 44.45 met | 45.29 met | 45.43 met |
| alpha_sag (alpha_sag.alpha_sag) | at least 140 | 145.7 met | 153.5 met | 150.8 met | 151.5 met | 151.9 met |
| blank_peak (burst.node_peak_mv) | at most 200 mV | 11.7 met | 111.7 met | 2.6 met | 1.1 met | 0.9 met |
| blank_recovery (burst.recovery_us) | at most 5 us | 0 met | 0 met | 0 met | 0.16 met | 0.24 met |
| nf (nf.nf_db) | at most 1.5 dB | 0.49 met | 0.25 met | 0.62 met | 0.71 met | 0.38 met |
| supply_current (chain.idd_ma), typical only | at most 5 mA | 3.58 | 2.53 | 2.38 | 2.08 | 1.54 |
| nf_stretch (nf.nf_db), typical only | at most 0.9 dB | 0.49 | 0.25 | 0.62 | 0.71 | 0.38 |
| function_tt (chain.conv_gain_db), typical only | at least 34 dB | 46.91 | 49.08 | 44.45 | 45.29 | 45.43 |

Other figures that the benches print, with no row: the trim code found by the alpha bench (102, 104, 53, 15, 19), the IF-referred noise figure estimated from .noise (0.84, 0.44, 1.09, 1.22, 0.67 dB) and alpha after the burst's release (149.1, 151.9, 152.4, 149.3, 148.0).

A blank_recovery of 0 means that the core gain was already within 1 dB of its final value in the first window after tx_blank fell. The gain_window bench sweeps supply and temperature itself at the corner's process and passives, so x1_hot and x1_cold read the same window.

## The misses: LNA cascode out of saturation at ss, res low, 1.4 V, 85 C

Both misses have one cause. At x1_hot the LNA cascode (xcore.xlna.xm2p and xm2n) has Vds - Vdsat of -5.1 mV, so it is in triode. The gain_window bench shows the same point as its lowest core gain, 36.33 dB at 1.4 V and 85 C against 39.56 dB at 1.8 V and 27 C. Every other point of that sweep lies between 38.06 and 39.56 dB. The cascode in triode also raises the core's share of the node loss to 10.6 uS (2.0 to 3.5 uS at the other crossings), which is why node_loss reads its lowest here (54.2 kohm).

The corner puts slow, hot devices with low resistors on the low rail, a combination that the signed-off corners keep apart. We took the operating point of the headroom bench at ss_hot and x1_hot (scratch copies of the bench's deck with more prints, schematic):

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

We would widen the LNA's PMOS loads (xm3p, xm3n) from 24/0.5 to 36/0.5 um. That lowers their Vsg at a given current and gives the room back to the cascode, without taking any from the input device. Shortening RCS to lower the cascode gate also works, but it moves the room from the cascode to the input device, which then sets the margin at ss_cold. Both were tried on scratch copies of the netlist under /tmp (the schematic is unchanged), at the four signed-off corners and the five crossings. The column "now" is the unchanged schematic, from this run and from the same benches at the four signed-off corners run alongside it:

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

With the wider loads, chain read 48.72 dB and 2.47 mA at tt, 48.18 dB at x1_hot and 44.25 dB at x2 (scratch, schematic). burst, alpha_sag and mixer_cmfb were not rerun with either change. The wider loads cost about 0.2 dB of core gain at the fast corners, most likely through their extra capacitance at the LNA outputs. We would take the wider loads.

## Close to a limit

The trim bank meets its row at x1_hot by 1.4% (202.7 kohm at code 104). This is the case of the design review's R1. The switches are slow at 1.4 V and 85 C, and cap low calls for the range bit and most of the bank. Their R_on C is 0.68 ps there. At ss_hot it is 0.82 ps, but cap high needs only a few bits on and the bank reads 695 kohm. The review table gives the switches about 0.45 ps at ss_hot, which the trim bench does not bear out. In a scratch trial the switches were made 1.4 times wider, and each Cfix unit was cut from 28.77 to 27.9 um square to take up their larger off-state capacitance. That gave 254.6 kohm at x1_hot and tau 0.57 ps, with alpha at least 148.4 at all nine corners. But the larger off-state capacitance in series with each bit's MIMs shrank the steps by about 15% (bit 0 from 0.123 to 0.105 pF at tt), and the trimmed codes spread from 4 (ss_hot) to 120 (ff_hot) out of 0 to 127. Little range would be left for mismatch and the drawn wiring, so the MIMs would have to grow with the switches. We would leave the bank as it is until the core's wiring is known, and keep this corner in view.

The core gain is lowest at x2 (34.12 dB) and x3_hot (34.34 dB), about 2 dB over the 32 dB row before the extracted core's wiring. There the LNA draws about 1.0 mA (1.3 mA at x1) with gm1 of 9.2 mS a side, and its own gain is 23.0 to 24.0 dB against 26.6 dB at x1_cold. We have not traced why the constant-gm bias holds the gain less well at the fast corners with nominal and high resistors. lna_noise is at its worst there as well (2.60 nV/rtHz against 3).

The supply current reaches 3.58 mA at x1_hot, for the bias reason given above. The row states it at typical, where the signed-off run read 2.47 mA.
