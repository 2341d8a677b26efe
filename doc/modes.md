# Mode changes: wake, sag and standby

The wake-up after the rail returns and a sag of the rail, as the design review asks (R8). Both benches are listed in
signoff/kapnor.toml with no row, so `signoff run` (and CI) leaves them out; they run at every corner from make:

    make wake      # signoff sim signoff/kapnor.toml wake --corner tt,ss_cold,ss_hot,ff_hot -j 2
    make sag       # signoff sim signoff/kapnor.toml sag --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.8 -j 2

The receiver's benches simulate the drawn core's extraction (kapnor_core) with every other block schematic, so
the figures of the runs named "current" below are on the extracted core and the schematic of the rest; the first
runs (named so) were made before the core was drawn, on the schematic alone. Both benches read the LNA current as
the sum over every input-pair finger of the extraction (benches/lib/lna_current.inc, written by
scripts/lna_probe.py). `make wake` takes about 70 s of wall time for the four corners; `make sag` about 6 minutes.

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

### With the pre-charge and node hold (current run)

One run of `make wake` on this design: kapnor_trim with the wake pre-charge and node hold (section Pre-charge and
node hold below), the extracted core.

| corner (code) | ramp | lna 5% | lna 1% | lna over | node 1% | mid-points | alpha settled |
|---|---|---|---|---|---|---|---|
| tt (52) | 1 us | 69 us | 95 us | 9.0% | 6.5 us | 89 us | 152.25 |
| tt | 100 us | 123 us | 148 us | 6.6% | 51 us | 143 us | |
| ss_cold (12) | 1 us | 189 us | 222 us | 15.7% | 9.5 us | 191 us | 151.01 |
| ss_cold | 100 us | 271 us | 303 us | 15.6% | 73 us | 272 us | |
| ss_hot (8) | 1 us | 102 us | 515 us | 14.2% | 77 us | 537 us | 149.82 |
| ss_hot | 100 us | 166 us | 579 us | 12.2% | 141 us | 602 us | |
| ff_hot (105) | 1 us | 5.3 us | 363 us | 4.4% | 5.2 us | 38 us | 152.86 |
| ff_hot | 100 us | 71 us | 412 us | 1.3% | 49 us | 87 us | |

Alpha part-way through the wake (1 us ramp; the 100 us ramp in brackets):

| corner | 10 us | 30 us | 100 us | 300 us | 1 ms | 2 ms | 3 ms |
|---|---|---|---|---|---|---|---|
| tt | 78.6 (29.1) | 107.5 (31.9) | 152.2 (129.7) | 152.2 (152.2) | 152.2 (152.2) | 152.2 (152.2) | 152.2 (152.2) |
| ss_cold | 43.5 (19.2) | 52.1 (19.4) | 102.1 (47.1) | 150.7 (150.8) | 151.0 (151.0) | 151.0 (151.0) | 151.0 (151.0) |
| ss_hot | 48.1 (15.3) | 70.1 (15.4) | 150.5 (77.8) | 148.1 (148.0) | 149.8 (149.8) | 149.8 (149.8) | 149.8 (149.8) |
| ff_hot | 151.3 (66.4) | 153.2 (96.0) | 153.0 (153.0) | 153.0 (153.0) | 152.9 (152.9) | 152.9 (152.9) | 152.9 (152.9) |

### Before: no pre-charge (current run)

The same bench on the same design without the pre-charge and hold (the worktree before the change; one run of
`make wake`, extracted core):

| corner (code) | ramp | lna 5% | lna 1% | lna over | node 1% | mid-points | alpha settled |
|---|---|---|---|---|---|---|---|
| tt (52) | 1 us | 1379 us | 1504 us | 18.5% | 1262 us | 1366 us | 152.47 |
| tt | 100 us | 1436 us | 1561 us | 18.5% | 1319 us | 1423 us | |
| ss_cold (12) | 1 us | 3544 us | 3767 us | 22.9% | 2794 us | 3527 us | 150.64 |
| ss_cold | 100 us | 3630 us | 3852 us | 22.9% | 2880 us | 3613 us | |
| ss_hot (8) | 1 us | 2804 us | 3133 us | 15.0% | 2329 us | 2931 us | 149.46 |
| ss_hot | 100 us | 2897 us | 3226 us | 15.0% | 2421 us | 3024 us | |
| ff_hot (105) | 1 us | 102 us | 845 us | 4.6% | 95 us | 827 us | 152.72 |
| ff_hot | 100 us | 136 us | 910 us | 4.6% | 129 us | 892 us | |

| corner | 10 us | 30 us | 100 us | 300 us | 1 ms | 2 ms | 3 ms |
|---|---|---|---|---|---|---|---|
| tt | 39.4 (29.1) | 55.8 (31.9) | 72.1 (66.0) | 87.4 (83.0) | 142.0 (138.6) | 152.4 (152.4) | 152.4 (152.4) |
| ss_cold | 25.3 (19.2) | 34.3 (19.4) | 42.0 (37.1) | 46.5 (44.6) | 66.4 (63.5) | 111.9 (107.2) | 152.3 (151.1) |
| ss_hot | 21.1 (15.3) | 31.5 (15.4) | 42.4 (37.2) | 48.8 (46.0) | 77.3 (72.8) | 136.7 (131.7) | 150.1 (150.4) |
| ff_hot | 88.6 (66.7) | 124.5 (91.8) | 144.6 (139.2) | 151.4 (150.0) | 152.7 (152.9) | 152.7 (152.7) | 152.7 (152.7) |

The first wake run, before the core was drawn (schematic alone, no pre-charge), read 1504, 3765, 3131 and 845 us
for the LNA current's 1% at tt, ss_cold, ss_hot and ff_hot (1 us ramp), and 18.4, 22.1, 14.4 and 4.4% over.

### What the wake shows

Without the pre-charge the bias and the LNA gates are up within about 100 us, and then the off bits' mid-points
take the longest: their elements source only a replica current, so bit 6 needs 1.37 ms at tt and 3.5 ms at
ss_cold to come within 10 mV of its level; the charge they draw through 2C lifts the node's DC through the gate
line, so the LNA current stands up to 23% over its level until they settle, and alpha stays under 78 at the slow
corners for the first millisecond.

With the pre-charge every off mid-point is charged within 38 to 191 us (1 us ramp) while the node is held at the
LNA gate level, so the LNA current's overshoot falls to 1.3 to 15.7% and alpha is at least 148 from 300 us on at every
corner and both ramps (at 100 us: 102 at ss_cold, 150 or more elsewhere, 1 us ramp). The LNA current is within 1%
by 95 us (tt), 222 us (ss_cold), 363 us (ff_hot) and 515 us (ss_hot) with the 1 us ramp, 49 to 81 us later with
the 100 us ramp. The aim of well under 0.5 ms is met at tt and ss_cold only:

- at ss_hot the mid-points are charged to voff itself, but their level is 11 to 26 mV below it (the elements
  balance the junction leakage of the bit's switch at 85 C), so after the pre-charge they relax downwards through
  2C; released early, the hold lets that pull the node down (the LNA current dipped 3.1% below its level and was
  within 1% only at 732 us in a trial, doc/failures.md); held, the node sits at ib_lna itself, 1.1 mV above its
  settled level (the gate line's drop from the node's leakage), and the LNA current stands 1.7% high until the
  hold lets go near 500 us. The mid-points' figure there (537 us) is that relaxation from above.
- at ff_hot the mid-points are done by 38 us, but the held node is 0.8 mV above its settled level for the same
  reason, and the LNA current stays 1.3% high until the hold lets go (363 us).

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

With the pre-charge and node hold (current run: one run of `make sag`, extracted core):

| corner (code) | before | low rail | dip | back | lna moved, back | node moved, back | mid-points moved, back |
|---|---|---|---|---|---|---|---|
| tt (52) | 36.99 dB | 36.19 dB | 1.53 dB | 0 us | 9.2%, 0.07 us | 3.3 mV, 0 us | 8.5 mV, 0 us |
| ss_cold (12) | 37.21 dB | 36.31 dB | 1.65 dB | 0 us | 4.9%, 6.6 us | 0.68 mV, 0 us | 1.9 mV, 0 us |
| ss_hot (8) | 36.84 dB | 36.04 dB | 1.28 dB | 0 us | 3.4%, 0 us | 0.49 mV, 0 us | 2.8 mV, 0 us |
| ff_hot (105) | 35.99 dB | 35.00 dB | 2.07 dB | 0 us | 18.3%, 0.13 us | 10.1 mV, 0.03 us | 16.1 mV, 0.02 us |

Before: no pre-charge (current run: one run of `make sag` on the worktree before the change, extracted core):

| corner (code) | before | low rail | dip | back | lna moved, back | node moved, back | mid-points moved, back |
|---|---|---|---|---|---|---|---|
| tt (52) | 36.99 dB | 36.19 dB | 1.53 dB | 0 us | 9.2%, 0.07 us | 3.3 mV, 0 us | 8.5 mV, 0 us |
| ss_cold (13) | 37.22 dB | 36.33 dB | 1.65 dB | 0 us | 4.9%, 6.4 us | 0.67 mV, 0 us | 1.9 mV, 0 us |
| ss_hot (9) | 36.86 dB | 36.06 dB | 1.28 dB | 0 us | 3.3%, 0 us | 0.49 mV, 0 us | 2.8 mV, 0 us |
| ff_hot (105) | 35.99 dB | 35.00 dB | 2.07 dB | 0 us | 18.4%, 0.16 us | 10.4 mV, 0.03 us | 16.1 mV, 0.02 us |

The first sag run, before the core was drawn (schematic alone), read 37.42, 38.20, 37.73 and 36.09 dB before the sag
and dips of 1.53, 1.61, 1.32 and 2.11 dB at tt, ss_cold (code 13), ss_hot (code 9) and ff_hot (code 106).

The core gain follows the rail down by 0.8 to 1.0 dB and its lowest window is a further 0.4 to 1.1 dB below the
low-rail level, then is within 1 dB of its level as soon as the rail is back, at every corner. The off level holds
the mid-points within 16 mV (R12), and the LNA current is back within 1% in 6.6 us at most (ss_cold). The
pre-charge and hold stay off through the sag (their timers sit at voff): every figure is within 0.03 dB, 0.2 us and
0.35 mV of the run before, the codes at ss_cold and ss_hot being one step lower (12 and 8) with the new junctions.

## Pre-charge and node hold (kapnor_trim)

The design review (R8) allows short pre-charge switches counted in the node budget. kapnor_trim has them, with one
new pin, ib_lna (the LNA's replica gate level from kapnor_bias, where the gate-bias line starts). They live in the
bank because they reach its fourteen mid-points; the hold needs only ib_lna, the node and the bank's timer, so a
cell of its own would have added a pin pair for no gain.

- Pre-charge, per bit and side: an enable (pfet_01v8_lvt 1/0.35, gate on the bit's trim pin, so an on bit's
  pull-down never loads voff), a limiter (pfet_01v8_lvt 0.84/2, gate vmid: a mirror of the off level's own
  diode MPT, so its current follows ib_trim, about 35 nA a unit at ss_cold; 1 unit for bits 0 to 4, 2 for bit 5,
  4 for bit 6) and the switch (pfet_01v8 2/0.15, gate tmr), the only one of the three on the mid-point. The limit
  keeps the current that 2C pushes into the node under 1 uA, which the hold passes to the replica with a few mV.
- Node hold: pfet_01v8_lvt 20/0.35 (4 fingers, body on its source) from ib_lna to inp and to inn, gate tmh. At
  ss_cold the node is at 0.67 V and the hold has no more than that for its Vsg, so it is lvt with L 0.35 and no
  back bias (trials with L 0.5 to 1 or the body at voff let the LNA current overshoot by 60 to 283%).
- Timers: tmr, 2 element units (pfet_01v8 0.42/1, gate vgp) into 0.51 pF; tmh, 1 unit into 0.51 pF, so the hold
  lets go after the switches. Element units run only once voff is up. At DC both sit at voff: the switches are at
  Vgs = 0 (regular Vt, little loss) and the hold's gate is 0.24 V (ff_hot) to 0.51 V (ss_cold) above its source.

When the hold lets go, against the mid-points: a scratch copy of the wake bench on the same netlists (extracted
core) saved the hold's small-signal conductance and every mid-point. The hold is taken as let go once its
conductance falls below the gate line's 2.3 uS (from a peak of 197 uS at ss_cold to 639 uS at ff_hot):

| corner | ramp | hold let go | mid-points within 10 mV | within 2 mV |
|---|---|---|---|---|
| tt | 1 us, 100 us | 499 us, 553 us | 90 us, 144 us | 353 us, 408 us |
| ss_cold | 1 us, 100 us | 550 us, 632 us | 191 us, 273 us | 740 us, 822 us |
| ss_hot | 1 us, 100 us | 639 us, 704 us | 538 us, 602 us | 721 us, 786 us |
| ff_hot | 1 us, 100 us | 410 us, 460 us | 38 us, 87 us | 269 us, 318 us |

At every corner and both ramps the hold lets go after the mid-points are within 10 mV; at the slow corners their
last 2 mV (relaxing from above at ss_hot, from below at ss_cold) come after it, which the LNA current's 1%
figures above include.

Rows on the node and the bank, before and after, each from one run of `signoff sim signoff/kapnor.toml alpha
trim alpha_sag burst lna_cmfb --corner tt,ss_cold,ss_hot,ff_hot -j 2` (extracted core):

| row (figure) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| node_loss (rx_kohm), before | 105.83 | 103.10 | 81.504 | 108.77 |
| node_loss, with the pre-charge | 105.82 | 103.09 | 81.487 | 108.09 |
| g_trim_us (the bank's share), before | 2.4757 | 1.3597 | 1.3715 | 3.3855 |
| g_trim_us, with the pre-charge | 2.4767 | 1.3608 | 1.3741 | 3.4423 |
| alpha, before | 152.47 | 150.64 | 149.46 | 152.72 |
| alpha, with the pre-charge | 152.25 | 151.01 | 149.82 | 152.86 |
| trim_tau (ps), before | 0.43384 | 0.53684 | 0.82170 | 0.41214 |
| trim_tau, with the pre-charge | 0.43378 | 0.53684 | 0.82239 | 0.41139 |
| trim_bank (kohm), before | 399.17 | 711.98 | 694.93 | 291.24 |
| trim_bank, with the pre-charge | 399.02 | 711.43 | 693.81 | 272.47 |
| alpha_sag, before | 151.78 | 148.31 | 147.01 | 152.27 |
| alpha_sag, with the pre-charge | 151.52 | 149.98 | 148.88 | 152.39 |
| blank_peak (mV), before and with | 1.203, 1.203 | 112.0, 112.0 | 10.82, 10.82 | 1.066, 1.066 |
| blank_recovery (us), before and with | 0.1626, 0.1626 | 0.1626, 0.1626 | 0.0813, 0.0813 | 0, 0 |
| lna_cmfb_pm (deg), before and with | 104.89, 104.89 | 102.08, 102.08 | 102.60, 102.60 | 118.26, 118.26 |
| core_input_lossy (g_core_min_us), before and with | 1.0306, 1.0306 | 0.9629, 0.9629 | 0.90573, 0.90573 | 1.1308, 1.1308 |

Every row still meets its limit. What moved: the bank at ff_hot lost 6.4% in the trim bench (291.2 to 272.5 kohm,
limit 200) and the node 0.6% at ff_hot (108.77 to 108.09 kohm): the hold's gate is only 0.15 V (the trim bench,
node at 0.6 V) or 0.24 V (the receiver) above its source there, and an L 0.35 lvt device leaks a little at 85 C;
the switches at Vgs = 0 cost 0.7 kohm of the bank at ff_hot. The worst node loss (ss_hot) moved by 0.02%. Alpha and
alpha_sag moved by -0.2 to +1.9 (the hold's and switches' junctions shift the tank by a fraction of an LSB, so the
code's detuning changes). A hold whose gate could be taken above voff after the wake (a rail pin on the bank)
would take the ff_hot loss back.

## Earlier pre-charge trials (not taken)

Run before the core was drawn, on the schematic alone; kept as the record of why the node needs a hold.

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

## Standby (pd high)

With pd high, kapnor_bias cuts the outputs for the gain stage, the mixer and the followers (a pfet_01v8_lvt
24/0.5 switch in series with each, its body on its source, and an nfet_01v8 1/0.15 pull-down), kapnor_core pulls
the LNA's main cascode gates to vss, and the mixer holds its output common mode at its reference, while the
constant-gm core, ib_lna, ib_cas with the LNA's replica, and ib_trim stay on (design review R24). The figures in
this section are on the extracted core, with every other block from its schematic.

### Standby and wake rows

From the sign-off run of 2026-12-23 (`signoff run signoff/kapnor.toml`; the benches standby and standby_wake):

| corner (code) | idd asleep (standby_current: at most 100 uA) | idd awake, LO off | average at 10% duty | node DC | node DC shift (standby_node_dc: at most 10 mV) | wake (standby_wake: at most 5 us) | settled conversion gain | IF common mode on wake: lowest, back within 20 mV |
|---|---|---|---|---|---|---|---|---|
| tt (52) | 59.17 uA | 2.438 mA | 297.1 uA | 0.5978 V | 0.006 mV | 0.625 us | 48.62 dB | 1.009 V, 0.72 us |
| ss_cold (12) | 37.04 uA | 1.555 mA | 188.8 uA | 0.6745 V | 0.007 mV | 1.0 us | 46.68 dB | 0.569 V, 0.86 us |
| ss_hot (8) | 50.46 uA | 2.185 mA | 263.9 uA | 0.5971 V | 0.009 mV | 0.8 us | 46.71 dB | 0.589 V, 0.77 us |
| ff_hot (105) | 86.43 uA | 3.325 mA | 410.3 uA | 0.5235 V | 0.001 mV | 0.4 us | 47.38 dB | 1.010 V, 0.59 us |

- standby (benches/standby.sp, scripts/standby.py): no RF and the LO off, so the steps are long. Awake and
  asleep each from their operating point, 4 us of transient, means over the last 2 us (the post fails if the two
  halves of that span differ by 0.5% of the current or 0.1 mV of the node). A third transient starts awake and
  raises pd at 2 us; the state it reaches after 200 us (mean over its last 20 us) is the second standby state, and
  every figure takes the worse of the two, so a false standby operating point, or a node left floating, cannot
  read better than the receiver sleeps. In this run the two states agree within 0.01 uA, and the node drifts by
  under 1 uV over the entry's last 20 us. The active current is with the LO off (2.463 mA at tt in the chain
  bench, LO running). The cut outputs sit within 0.31 mV of vss (ff_hot), and ib_lna, ib_cas and ib_trim move by
  at most 0.7 uV between the states.
- standby_wake (benches/standby_wake.sp, scripts/standby_wake.py): the coil's 1 uV emf and the LO run
  throughout; the receiver starts at its standby operating point and pd falls at 0.5 us in 5 ns; 4 us at 0.1 ns
  steps. The conversion gain is taken in windows of one IF period (200 ns) for the IF and 25 RF periods for the
  node, centred on it, every 25 ns; the settled value from the last microsecond, which holds whole periods of the
  IF, the LO and the RF. The wake runs from pd's fall through half its level to the centre of the first window
  after which every window is within 1 dB. While the IF grows, a one-period window reads part of its image as
  well, so the gain rises in steps every 100 ns and the wake figures are good to about 0.1 us. The post fails if
  a window of the last microsecond departs by more than 0.1 dB from the settled value (0.006 dB at most in this
  run), if the spurs that it measures there (LO, RF and their sums on the IF; the IF, the LO and the image on the
  node) could move a short window's gain by more than 0.1 dB (0.004 dB at most), or if the gain in the window
  before pd falls is not 20 dB below the settled value. It also prints the IF common mode's lowest level after pd
  falls and the time until it stays within 20 mV of its level over the last microsecond; no row takes them.

What sets the wake (a scratch copy of the same deck that also saved the inner nodes, run at ss_cold and ff_hot on
the schematic core before the mixer's hold was added): the LNA's outputs come down from the rail within 0.1 us,
and their step kicks the gain stage's AC-coupled gates to -0.54 V (ss_cold; -0.51 V at ff_hot) and ib_gain
through the gate resistors to -0.37 V, under a junction's turn-on; they are back at their level about 1 us later
at ss_cold and 0.5 us later at ff_hot. The cascode gate net takes its charge from ib_cas, and the node's DC moves
by about 1 mV at most. The slowest is the mixer: ib_mix charges the couplings of the mixer's RF and LO gates from
0 V with the bias current alone, which is the 1.0 us at ss_cold.

Before the mixer held its output common mode in standby, its outputs sat at the rail asleep, came down on wake
and kicked the followers' gates down through their coupling MIMs: the IF common mode fell to 0.218 V at ss_cold
and 0.328 V at ss_hot, out of the 0.4 V to VDD - 0.4 V room, and took 1.7 to 2.4 us to come within 20 mV
(`signoff sim signoff/kapnor.toml standby_wake` on that design, extracted core). The hold alone then let the
mixer's outputs bump up on wake, because the CMFB's tails came up in 20 ns while the mixer's own tail waited
about 0.5 us on ib_mix; the CMFB's tails therefore copy the mixer's RF reference. For the first 16 to 30 ns after
pd falls the IF common mode still sits at the followers' own standby level, above VDD - 0.4 V, until their sinks
turn on (doc/failures.md).

### Burst in standby (make burst-standby)

The burst bench (benches/burst.sp, scripts/burst.py: 54 mV of coil emf from 0.2 to 1.2 us with tx_blank high
until 1.5 us, 7 us in all) takes a parameter standby, 0 by default and in the rows. With standby = 1 the trim
search still runs with pd low, since the code is the receiver's own, and pd is then held high through the
transient. `make burst-standby` runs both at ss_cold, where the blanking switch is weakest. One run on
2026-12-23 (extracted core, 3 min 24 s of wall time):

| ss_cold, code 12 | node peak (blank_peak: at most 200 mV) | recovery (blank_recovery: at most 5 us) | core gain after | alpha after release |
|---|---|---|---|---|
| pd low (standby = 0) | 112.0 mV, met | 0.16 us, met | 35.57 dB | 153.2 |
| pd high (standby = 1) | 112.9 mV, met | 0.08 us, met in form only | -110 dB | 152.8 |

The blanking switch works in standby as it does awake: the node sits at its usual DC (0.6745 V at ss_cold in both
states) and the switch's gate swings from vdd, so the blanked peak moves by 0.9 mV. The recovery figure says
nothing in standby: the cascodes and the gain stage are off, so the core's output is the feedthrough of a core
that carries no current, 110 dB below the node, and "within 1 dB of its last value" holds almost at once. Alpha
after release is 0.4 lower in standby, as the extra gate capacitance of the LNA's input pair at zero drain voltage
would make it; that cause was not isolated in a run. A burst in standby followed by a wake has not been run.

### The rail's wake and sag with standby built

`make wake` and `make sag` were rerun on 2026-12-23 with standby built (pd low throughout). The wake's figures
equal those of the current run above to the digits shown. The sag's: core gain dip 1.54 / 1.66 / 1.29 / 2.08 dB
(tt / ss_cold / ss_hot / ff_hot) against 1.53 / 1.65 / 1.28 / 2.07 dB, back within 1 dB at once, and the LNA
current back within 1% after 0.04 / 6.6 / 0 / 0.14 us.
