Kapnor datasheet: core gain at 123 MHz at the run's supply and temperature after trim
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

* the run's rail and temperature go into the file beside the gain
op
let rail = v(vdd)
set rail_v = "$&rail"
ac lin 1 123e6 123e6
let gain_db = db(v(xrx.rfp, xrx.rfn) / v(inp, inn))
let supply_v = $rail_v
let temp_c = @rcoil[temp]
echo "gain_db = $&gain_db"
echo "supply_v = $&supply_v"
echo "temp_c = $&temp_c"
wrdata core_gain_point.txt gain_db supply_v temp_c
.endc
.end
