# Design review findings

Each finding of the design review (R1 to R9) and where the design stands on it. Figures are from `signoff run signoff/kapnor.toml` on the schematic.

| finding | what the design does | bench and figure |
|---|---|---|
| R1 trim bank loss with the range bit | 7-bit bank planned, switches sized for 0.5 ps at ss, 1.4 V, 85 C | pending: the trim bank is not built |
| R2 LNA load headroom at 1.4 V | lvt PMOS loads with poly bleed resistors, Rcf to the load gates | pending: the headroom bench waits for the mixer and followers |
| R3 LNA common-mode loop margin | short lvt loads behind Rcf | lna_cmfb: 108.8 deg worst (ss_hot) against 60, schematic |
| R4 image-band noise, LNA noise hot | 400 um lvt input pair | lna_noise: 2.58 nV/rtHz worst (ff_hot) against 3, schematic; nf_if_db pending |
| R5 node loss read from alpha | rx_kohm from 1/Re(Y) with the coil removed, in the alpha bench | pending: the node's cells are not built |
| R6 hidden passive losses | tank series resistance and segmented pull-ups planned | pending: the tank and trim cells are not built |
| R7 transmit pulse | blanking switch and clamps planned; `make burst` bench written | pending: not run |
| R8 wake-up and supply sag | none yet | pending: benches not written |
| R9 IF common mode at 1.4 V | AC-coupled lvt followers planned | pending: the low-pass cell is not built |
