Kapnor alpha: passive gain of the tank and node loss at 123 MHz
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

ac lin 1 123e6 123e6
let alpha = mag(v(inp, inn))
echo "alpha = $&alpha"

.include benches/lib/node_admittance.inc
.endc
.end
