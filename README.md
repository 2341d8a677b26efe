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

Figures from `signoff run signoff/kapnor.toml`, schematic, at the four corners of the locked limits. Every other row is still open and listed in signoff/pending. In the whole receiver the LNA gates settle near 0 V at the operating point, so the core is off there: alpha, node_loss and the supply current are taken in that state, and the gain rows miss.

| row | limit | worst figure | corner |
|---|---|---|---|
| alpha | at least 140 | 147.6 (LNA gates at 0 V, see below) | ss_hot |
| node_loss | at least 40 kohm | 61.8 kohm (LNA gates at 0 V) | ss_hot |
| trim_tau | at most 1 ps | 0.55 ps | ss_cold |
| trim_bank | at least 200 kohm | 259.5 kohm | ff_hot |
| supply_current | at most 5 mA | 1.24 mA (core off) | tt |
| lna_noise | at most 3 nV/rtHz | 2.58 nV/rtHz | ff_hot |
| lna_cmfb_pm | at least 60 deg | 108.8 deg | ss_hot |
| mixer_cmfb_pm | at least 60 deg | 151.8 deg | ff_hot |
| bias_startup | at most 10 us | 0 us after the ramp's end | every corner |

## Commands

The main job, the whole receiver at typical with its conversion gain printed:

    make chain

The tests, as CI runs them (every configuration in signoff/ through `signoff run`, then the scripts' tests):

    make check

`signoff` is a required tool: it is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in signoff/pending, which CI prints. Other tools used: ngspice, xschem, GNU make and Python 3 with NumPy and pytest; the SKY130 kit is expected under $PDK_ROOT (default /opt/pdk).
