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

Every figure below is from one run of `signoff run signoff/kapnor.toml` on the schematic (nothing is drawn yet, so none comes from an extracted layout), at the four corners of the locked limits: tt (1.8 V, 27 C), ss_cold (1.4 V, -40 C), ss_hot (1.4 V, 85 C) and ff_hot (1.8 V, 85 C), with resistors and capacitors at their matching corner. Rows with mismatch samples take them at tt with fixed seeds. The rows that the specification takes on the extracted core are met on the schematic only until the core is drawn, and the model row is not built; both stand in signoff/pending.

| row | limit | worst figure | where |
|---|---|---|---|
| nf | at most 1.5 dB | 0.78 dB | ss_hot |
| nf_stretch (stretch) | at most 0.9 dB at tt | 0.49 dB | tt |
| alpha | at least 140 | 142.5 | ss_hot |
| core_gain | at least 32 dB | 36.1 dB | tt, 10 mismatch samples |
| core_gain_corners (project) | at least 32 dB | 36.1 dB | ff_hot |
| gain_window | at most 3 dB | 1.52 dB | ss_cold |
| conv_gain | at least 34 dB | 46.3 dB | tt, 8 mismatch samples |
| conv_gain_corners (project) | at least 34 dB | 47.3 dB | ss_hot |
| function_tt | at least 34 dB | 48.9 dB | tt |
| supply_current | at most 5 mA | 2.47 mA | tt |
| node_loss | at least 40 kohm | 40.55 kohm | ss_hot |
| lna_noise | at most 3 nV/rtHz | 2.58 nV/rtHz | ff_hot |
| trim_tau | at most 1 ps | 0.54 ps | ss_cold |
| trim_bank | at least 200 kohm | 291 kohm | ff_hot |
| lna_cmfb_pm | at least 60 deg | 108.7 deg | ss_hot |
| mixer_cmfb_pm | at least 60 deg | 151.8 deg | ff_hot |
| bias_startup | at most 10 us | 0 us after the ramp's end | every corner |
| headroom (project) | at least 50 mV | 96 mV | ss_hot |
| headroom_mismatch (project) | at least 50 mV | 120 mV | tt, 10 mismatch samples |
| if_cm (project) | room at least 0 V | 0.19 V | ss_hot |
| alpha_sag (project) | at least 140 | 142.5 | ss_hot |
| blank_peak (project) | at most 200 mV | 112 mV | ss_cold |
| blank_recovery (project) | at most 5 us | 0.16 us | tt and the slow corners |
| model_agreement | within 0.5 dB | not built | |

The locked core_gain and conv_gain rows take their mismatch samples at typical alone, so the project's rows marked "corners" hold the same limits at every corner. The node loss meets its row at ss_hot by 1.4%, short of the 50 kohm that should leave room for the drawn core's wiring; that aim is open in signoff/pending. The IF-referred noise figure is an estimate from .noise (ngspice has no periodic noise analysis) with both sidebands folded, and reads 1.28 dB at ss_hot.

## Commands

The main job, the whole receiver at typical with its conversion gain printed:

    make chain

The blanked transmit burst at typical (54 mV of coil emf, tx_blank high, then released), printing the node's peak and the core gain's recovery:

    make burst

The tests, as CI runs them (every configuration in signoff/ through `signoff run`, then the scripts' tests):

    make check

`signoff` is a required tool: it is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in signoff/pending, which CI prints. Other tools used: ngspice, xschem, GNU make and Python 3 with NumPy and pytest; the SKY130 kit is expected under $PDK_ROOT (default /opt/pdk).
