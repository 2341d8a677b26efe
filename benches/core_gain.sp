Kapnor core gain: resonant node to gain-stage output at 123 MHz
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

ac lin 1 123e6 123e6
let gain_db = db(v(xrx.rfp, xrx.rfn) / v(inp, inn))
echo "gain_db = $&gain_db"
.endc
.end
