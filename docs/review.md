# Design review findings

Each finding of the design review (R1 to R9) and where the design stands on it. Figures are from `signoff run signoff/kapnor.toml` on the schematic.

| finding | what the design does | bench and figure |
|---|---|---|
| R1 trim bank loss with the range bit | 7-bit bank, switch R_on C_on about 0.45 ps at ss_hot, off junctions counted in the steps | trim (schematic): tau_ps 0.55 at ss_cold, bank_kohm 259.5 worst at ff_hot |
| R2 LNA load headroom at 1.4 V | lvt PMOS loads with poly bleed resistors, Rcf to the load gates | pending: the headroom bench waits for the mixer and followers |
| R3 LNA common-mode loop margin | short lvt loads behind Rcf | lna_cmfb: 108.8 deg worst (ss_hot) against 60, schematic |
| R4 image-band noise, LNA noise hot | 400 um lvt input pair | lna_noise: 2.58 nV/rtHz worst (ff_hot) against 3, schematic; nf_if_db pending |
| R5 node loss read from alpha | rx_kohm from 1/Re(Y) with the coil removed, in the alpha bench | alpha (schematic): rx_kohm 61.8 worst at ss_hot, with the LNA gates at 0 V; the unit case with a known resistor is not written |
| R6 hidden passive losses | 5 mohm tank loop as kit metal resistors (wire estimate); PMOS pseudo-resistors for pull-ups and gate bias, since poly lines lose too much | alpha (schematic): rx_kohm 61.8 worst at ss_hot, with the LNA gates at 0 V |
| R7 transmit pulse | lvt blanking switch (1.7 ohm at ss_hot) and MOS-diode clamps | `make burst` (schematic, tt): node peak 1.78 mV while blanked against a 54 mV emf; recovery 1.79 us, but with the core off (gain -38 dB after release) that time is not yet meaningful |
| R8 wake-up and supply sag | none yet | pending: benches not written |
| R9 IF common mode at 1.4 V | AC-coupled lvt followers, body to source | pending: the headroom bench is not written |
