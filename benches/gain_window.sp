Kapnor gain window: core gain over supply 1.4 to 1.8 V and temperature -40 to 85 C
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

* the code found at the corner is kept, its pins' high level following the rail
setplot const
let gains = vector(9)
let point = 0
foreach supply 1.4 1.6 1.8
  foreach celsius -40 27 85
    alter vvdd dc = $supply
    set pin_level = $supply
    .include benches/lib/trim_pins.inc
    option temp = $celsius
    ac lin 1 123e6 123e6
    let gains[point] = db(v(xrx.rfp, xrx.rfn) / v(inp, inn))
    let gain = gains[point]
    echo "gain at $supply V, $celsius C: $&gain dB"
    let point = point + 1
  end
end
let window_db = vecmax(gains) - vecmin(gains)
echo "window_db = $&window_db"
.endc
.end
