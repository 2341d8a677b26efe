Node admittance check: ideal tank with a known resistor across it, detuned by half an LSB
.param detune=1 rknown=50k
vemf inn e1 dc 0 ac 1
rcoil e1 c1 0.158
lcoil c1 inp 32.5n
iinj inn inp dc 0 ac 0
* 51.5 pF resonates 32.5 nH near 122.9 MHz; detune scales it
ctank inp inn {51.5p * detune}
rloss inp inn {rknown}
rdc inn 0 1

.control
set num_threads=1
ac lin 1 123e6 123e6
let alpha = mag(v(inp, inn))
echo "alpha = $&alpha"
.include benches/lib/node_admittance.inc
.endc
.end
