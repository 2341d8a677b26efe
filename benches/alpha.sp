Kapnor alpha: passive gain of the tank and node loss at 123 MHz, with each block's share
.include benches/lib/receiver.inc
.include benches/lib/node_shares.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

ac lin 1 123e6 123e6
let alpha = mag(v(inp, inn))
echo "alpha = $&alpha"

.include benches/lib/node_admittance.inc
let g_node_us = 1e3 / rx_kohm
echo "g_node_us = $&g_node_us"
.include benches/lib/node_shares_run.inc
.endc
.end
