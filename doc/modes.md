# Mode changes: wake and sag

The wake-up after the rail returns and a sag of the rail, as the design review asks (R8). Both benches are listed in
signoff/kapnor.toml with no row, so `signoff run` (and CI) leaves them out; they run at every corner from make:

    make wake      # signoff sim signoff/kapnor.toml wake --corner tt,ss_cold,ss_hot,ff_hot -j 2
    make sag       # signoff sim signoff/kapnor.toml sag --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.8 -j 2

Every figure below is from one run of each target on the schematic (nothing is drawn yet, so none comes from an
extracted layout). `make wake` takes about 20 s of wall time for the four corners; `make sag` about 2.3 minutes.

## Wake (benches/wake.sp, scripts/wake.py)

The whole receiver with every node at 0 V; the rail ramps to the corner's level in 1 us, then (a second run) in
100 us. No coil emf and the LO off, so the steps can be long (at most 1 us, 5 ms in all). The trim code is the one
the search finds at the corner's level, held; an on pin's level follows the rail as it ramps. The levels the wake
is measured against come from the operating point at the corner's level with that code; the post fails if a
record ends away from them.

- lna: time until the LNA current (both input devices) stays within 5% and 1% of its level; lna over: its largest
  excess over the level.
- node: time until the node's DC (the LNA gate level, the mean of inp and inn) stays within 1% of its level.
- mid-points: time until every mid-point of the trim bank stays within 10 mV of its level (the slowest is always an
  off bit's).
- alpha part-way: alpha at 123 MHz with the bank's mid-points and the node's DC held at their levels from the
  transient at that moment (bench-only holds, open except while alpha is taken), the rest of the circuit at its
  operating point.

Times are counted from the start of the ramp, when the rail leaves 0 V.

| corner (code) | ramp | lna 5% | lna 1% | lna over | node 1% | mid-points | alpha settled |
|---|---|---|---|---|---|---|---|
| tt (52) | 1 us | 1379 us | 1504 us | 18.4% | 1262 us | 1367 us | 149.24 |
| tt | 100 us | 1435 us | 1560 us | 18.4% | 1319 us | 1423 us | |
| ss_cold (13) | 1 us | 3542 us | 3765 us | 22.1% | 2792 us | 3527 us | 146.16 |
| ss_cold | 100 us | 3627 us | 3850 us | 22.1% | 2877 us | 3613 us | |
| ss_hot (9) | 1 us | 2800 us | 3131 us | 14.4% | 2328 us | 2931 us | 142.47 |
| ss_hot | 100 us | 2893 us | 3224 us | 14.4% | 2420 us | 3025 us | |
| ff_hot (106) | 1 us | 102 us | 845 us | 4.4% | 95 us | 827 us | 149.06 |
| ff_hot | 100 us | 137 us | 910 us | 4.4% | 130 us | 892 us | |

Alpha part-way through the wake (1 us ramp; the 100 us ramp in brackets):

| corner | 10 us | 30 us | 100 us | 300 us | 1 ms | 2 ms | 3 ms |
|---|---|---|---|---|---|---|---|
| tt | 42.8 (31.0) | 58.8 (34.2) | 74.5 (68.9) | 90.0 (85.5) | 142.3 (139.6) | 149.2 (149.2) | 149.2 (149.2) |
| ss_cold | 25.1 (19.1) | 33.3 (19.4) | 38.5 (35.0) | 42.1 (40.5) | 57.6 (55.4) | 91.7 (88.2) | 134.7 (131.6) |
| ss_hot | 21.0 (15.3) | 30.2 (15.4) | 38.8 (34.9) | 43.7 (41.4) | 65.2 (61.9) | 111.7 (107.0) | 141.5 (141.0) |
| ff_hot | 89.3 (68.2) | 115.2 (91.9) | 132.8 (128.0) | 141.4 (139.2) | 149.1 (148.8) | 149.1 (149.1) | 149.1 (149.1) |

What the wake shows. The bias and the LNA gates are up within about 100 us (the node's DC reaches 0.60 V of its
0.598 V level at tt by 100 us). The off bits' mid-points then take the longest: their elements source only a
replica current (about 0.5 nA a unit), so bit 6 needs 1.37 ms at tt and 3.5 ms at ss_cold to come within 10 mV of
the off level. Until they arrive, the tank is detuned (alpha 42 to 90 at tt over the first 300 us, under 66 at the
slow corners through the first millisecond), and the charge they draw through 2C lifts the node's DC by about 9 mV at
tt, so the LNA current stands 18% above its level (22% at ss_cold) until the mid-points settle. The 1% figures of
the LNA current and the node's DC are therefore set by the bank, not by the gate line. At ff_hot the off level is
lowest (0.75 V) and code 106 leaves only bits 0, 2 and 4 off, so the wake is shorter there (0.83 ms for the mid-points).

## Sag (benches/sag.sp, scripts/sag.py)

The whole receiver at each corner's process and temperature with the rail at 1.8 V: the code is found there and
held; the rail falls to 1.4 V from 1.5 to 2.5 us, stays until 4 us and is back at 1.8 V by 5 us; an on pin's level
follows the rail. A 5 uV coil emf at 123 MHz and the LO running, 0.1 ns steps, 7 us. The core gain is the 123 MHz
amplitude of the differential core output (the gain stage's output, into the mixer) over the node's, in windows of
ten cycles with each window's straight-line trend removed. The same sag is then run with no RF and no LO for 2 ms
with long steps, for the slow parts: the LNA current, the node's DC and the bank's mid-points, each against its
level before the sag.

- before: core gain over five windows before the rail moves; low rail: over the last five windows at 1.4 V.
- dip: before less the lowest window anywhere after the rail starts to fall.
- back: time after the rail is back at 1.8 V until the core gain stays within 1 dB of its level before the sag.
- lna, node, mid-points: largest departure during the sag, and time after the rail is back until the LNA current
  is within 1%, the node's DC within 1%, every mid-point within 10 mV of its level before.

| corner (code) | before | low rail | dip | back | lna moved, back | node moved, back | mid-points moved, back |
|---|---|---|---|---|---|---|---|
| tt (52) | 37.42 dB | 36.59 dB | 1.53 dB | 0 us | 9.3%, 0.22 us | 3.4 mV, 0 us | 8.0 mV, 0 us |
| ss_cold (13) | 38.20 dB | 37.29 dB | 1.61 dB | 0 us | 4.8%, 6.5 us | 0.68 mV, 0 us | 2.0 mV, 0 us |
| ss_hot (9) | 37.73 dB | 36.84 dB | 1.32 dB | 0 us | 3.4%, 0 us | 0.49 mV, 0 us | 2.8 mV, 0 us |
| ff_hot (106) | 36.09 dB | 35.06 dB | 2.11 dB | 0 us | 18.4%, 0.14 us | 10.1 mV, 0.03 us | 16.1 mV, 0.02 us |

The core gain follows the rail down by 0.8 to 1.0 dB and its lowest window is a further 0.4 to 1.1 dB below the low-rail level
(on the falling edge at tt), then is within 1 dB of its level as soon as the rail is back, at every corner;
at the end of the run it is 0.02 to 0.09 dB below its level before. The off level holds the mid-points within
16 mV (R12), and the LNA current is back within 1% in 6.5 us at most (ss_cold).

## Pre-charge: tried, not taken in this cut

The design review (R8) allows short pre-charge switches on the bias's ready edge. One was tried inside
kapnor_trim, with no new pin: for each off bit and side, a PMOS enable gated by the bit's trim pin (off while the
bit is on, so an on bit's pull-down never loads the off level) in series with a pre-charge PMOS from the off level
to the mid-point, its gate on a timer node; the timer is a 0.51 pF MIM charged by pfet_01v8 0.42/1 element units
whose gate the bank's replica sets, so it runs only once the off level is up, and at the operating point the timer
node sits at the off level and the pre-charge devices are off with no Vds. It was run on trial copies of the
schematic with `signoff sim signoff/kapnor.toml alpha alpha_sag trim --corner tt,ss_cold,ss_hot,ff_hot -j 2` and
`make wake`'s command; the committed schematic does not hold it.

Rows at every corner (the trim_tau row is taken at ss_cold; the others are shown where they moved):

| schematic | rx_kohm ss_hot | rx_kohm ff_hot | trim_bank ff_hot | trim_tau ss_cold | alpha_sag ss_hot | alpha_sag ss_cold |
|---|---|---|---|---|---|---|
| committed, no pre-charge | 40.554 | 67.177 | 291.24 | 0.53684 ps | 142.47 | 146.16 |
| switch pfet_01v8_lvt 1/0.35, timer 20 units | 40.528 | 64.942 | 264.69 | 0.53685 ps | 142.55 | 146.13 |
| switch pfet_01v8 1/0.15, timer 20 units | 40.552 | 67.136 | 290.73 | 0.53685 ps | 142.44 | 146.12 |
| switch pfet_01v8 1/0.15, timer 4 units | 40.552 | 67.136 | 290.73 | 0.53684 ps | 142.44 | 146.12 |
| switch pfet_01v8 0.42/0.5, timer 20 units | 40.554 | 67.177 | 291.24 | 0.53684 ps | 142.45 | 146.14 |

Wake with the 1 us ramp, LNA current within 1% and the slowest mid-point within 10 mV:

| schematic | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| committed, no pre-charge | 1504 us, 1367 us | 3765 us, 3527 us | 3131 us, 2931 us | 845 us, 827 us |
| switch pfet_01v8_lvt 1/0.35, timer 20 units | 97 us, 14 us | not run | not run | 162 us, 52 us |
| switch pfet_01v8 1/0.15, timer 20 units | 194 us, 19 us | 645 us, 401 us | 640 us, 429 us | 182 us, 125 us |
| switch pfet_01v8 1/0.15, timer 4 units | 135 us, 18 us | 453 us, 40 us | 510 us, 300 us | 174 us, 105 us |
| switch pfet_01v8 0.42/0.5, timer 20 units | 1416 us, 1279 us | 2714 us, 2509 us | 2826 us, 2663 us | 766 us, 749 us |

With the 1/0.15 switches and the longer timer, alpha was at least 143 by 300 us at every corner (dipping to 116 to 117
at 100 us at the slow corners, where the node's DC was still moving when the pre-charge ended). The brief for this
work asks that node loss, alpha_sag, trim_tau and trim_bank stay no worse at every corner. No variant met that
while shortening the wake: a switch at Vgs = 0 still conducts a little at 85 C, and an off mid-point carries the
node's swing, so the fast switches cost 0.04 kohm of node loss and 0.5 kohm of bank at ff_hot and 0.03 of alpha
at ss_hot; the 0.42/0.5 switch costs almost nothing and barely shortens the wake. A switch whose gate could be
taken above the off level once the pre-charge ends (a rail pin on the bank) would be off by a few hundred mV and
could be both fast and lossless; that needs a pin on kapnor_trim and a change at the top level.
