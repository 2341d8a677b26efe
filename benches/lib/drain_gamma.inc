* drain noise factor of copy n at freq: drain current noise (1 V/A probe c{n}n on the
* drain source) over 4kT gm, T read from rtemp
noise v(c{$n}n) vc{$n}g lin 1 $freq $freq
let gamma = onoise_spectrum^2 / (4 * 1.380649e-23 * (@rtemp[temp] + 273.15) * gm)
