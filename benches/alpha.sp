Kapnor alpha: passive gain of the tank and node loss at 123 MHz
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

ac lin 1 123e6 123e6
let alpha = mag(v(inp, inn))
echo "alpha = $&alpha"

* coil removed: 1 A into the node, admittance read as 1/Re(Y)
alter rcoil 1e12
alter vemf acmag = 0
alter iinj acmag = 1
ac lin 1 123e6 123e6
let rx_kohm = 1 / real(1 / v(inp, inn)) / 1000
echo "rx_kohm = $&rx_kohm"
.endc
.end
