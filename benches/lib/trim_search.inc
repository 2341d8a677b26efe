* Tank trim search: include inside .control. Needs vtrim0..vtrim6, vemf (ac 1),
* the node nets inp and inn and the supply net vdd. Leaves the sources at the
* code with the highest alpha at 123 MHz, and const.code, const.alpha_found.

* supply level for a bit that is on
op
let ts_v = v(vdd)
set ts_vsup = "$&ts_v"

* all bits off
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = 0
alter vtrim6 dc = 0

* successive approximation from the range bit down. Below resonance the node
* voltage lies in the fourth quadrant (third for a reversed emf), so
* re * im < 0 means more capacitance is needed, whatever the emf's polarity.
set ts_code = 0
set ts_weight = 64
foreach ts_bit 6 5 4 3 2 1 0
  alter vtrim$ts_bit dc = $ts_vsup
  ac lin 1 123e6 123e6
  let ts_node = v(inp,inn)
  let ts_below = real(ts_node) * imag(ts_node)
  if ts_below < 0
    let ts_c = $ts_code + $ts_weight
    set ts_code = "$&ts_c"
  else
    alter vtrim$ts_bit dc = 0
  end
  let ts_w = $ts_weight / 2
  set ts_weight = "$&ts_w"
end

* best of the neighbours by alpha
let ts_c = $ts_code - 1
let ts_c = ts_c * (ts_c ge 0)
set ts_low = "$&ts_c"
let ts_c = $ts_code + 1
let ts_c = ts_c - (ts_c gt 127)
set ts_high = "$&ts_c"
set ts_best = $ts_code
set ts_alpha = 0
foreach ts_try $ts_low $ts_code $ts_high
  let ts_rest = $ts_try
  let ts_b = floor(ts_rest / 64)
  let ts_rest = ts_rest - 64 * ts_b
  let ts_v = ts_b * $ts_vsup
  alter vtrim6 dc = $&ts_v
  let ts_b = floor(ts_rest / 32)
  let ts_rest = ts_rest - 32 * ts_b
  let ts_v = ts_b * $ts_vsup
  alter vtrim5 dc = $&ts_v
  let ts_b = floor(ts_rest / 16)
  let ts_rest = ts_rest - 16 * ts_b
  let ts_v = ts_b * $ts_vsup
  alter vtrim4 dc = $&ts_v
  let ts_b = floor(ts_rest / 8)
  let ts_rest = ts_rest - 8 * ts_b
  let ts_v = ts_b * $ts_vsup
  alter vtrim3 dc = $&ts_v
  let ts_b = floor(ts_rest / 4)
  let ts_rest = ts_rest - 4 * ts_b
  let ts_v = ts_b * $ts_vsup
  alter vtrim2 dc = $&ts_v
  let ts_b = floor(ts_rest / 2)
  let ts_rest = ts_rest - 2 * ts_b
  let ts_v = ts_b * $ts_vsup
  alter vtrim1 dc = $&ts_v
  let ts_v = ts_rest * $ts_vsup
  alter vtrim0 dc = $&ts_v
  ac lin 1 123e6 123e6
  let ts_a = mag(v(inp,inn))
  echo "trim search: code $ts_try alpha $&ts_a"
  if ts_a > $ts_alpha
    set ts_alpha = "$&ts_a"
    set ts_best = $ts_try
  end
end

* leave the sources at the best code
let ts_rest = $ts_best
let ts_b = floor(ts_rest / 64)
let ts_rest = ts_rest - 64 * ts_b
let ts_v = ts_b * $ts_vsup
alter vtrim6 dc = $&ts_v
let ts_b = floor(ts_rest / 32)
let ts_rest = ts_rest - 32 * ts_b
let ts_v = ts_b * $ts_vsup
alter vtrim5 dc = $&ts_v
let ts_b = floor(ts_rest / 16)
let ts_rest = ts_rest - 16 * ts_b
let ts_v = ts_b * $ts_vsup
alter vtrim4 dc = $&ts_v
let ts_b = floor(ts_rest / 8)
let ts_rest = ts_rest - 8 * ts_b
let ts_v = ts_b * $ts_vsup
alter vtrim3 dc = $&ts_v
let ts_b = floor(ts_rest / 4)
let ts_rest = ts_rest - 4 * ts_b
let ts_v = ts_b * $ts_vsup
alter vtrim2 dc = $&ts_v
let ts_b = floor(ts_rest / 2)
let ts_rest = ts_rest - 2 * ts_b
let ts_v = ts_b * $ts_vsup
alter vtrim1 dc = $&ts_v
let ts_v = ts_rest * $ts_vsup
alter vtrim0 dc = $&ts_v

* results outlive later analyses in the const plot
set ts_plot = $curplot
setplot const
let code = $ts_best
let alpha_found = $ts_alpha
setplot $ts_plot
