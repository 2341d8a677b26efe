* the coil's resistor rcoil makes its noise at 300 K at every corner
let coil_dtemp = 26.85 - @rcoil[temp]
alter rcoil dtemp = $&coil_dtemp
