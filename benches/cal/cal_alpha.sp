Kapnor cal, AC part: the code of highest alpha, and alpha at the code the logic found
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "cal_alpha code_best $&code"
echo "cal_alpha alpha_best $&alpha_found"

let code = CODE_FOUND
let v_on = v(vdd)
set pin_level = "$&v_on"
.include benches/lib/trim_pins.inc
ac lin 1 123e6 123e6
let alpha = mag(v(inp, inn))
echo "cal_alpha alpha_found $&alpha"
.endc
.end
