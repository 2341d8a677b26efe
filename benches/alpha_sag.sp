Kapnor alpha_sag: tank gain with the trim code held while the rail moves between 1.4 and 1.8 V
.include benches/lib/receiver.inc

.control
set num_threads=1
setplot const
let alpha_sag = 1e6

foreach found_at 1.8 1.4
  if $found_at = 1.8
    set held_at = 1.4
  else
    set held_at = 1.8
  end

  * code found at one end of the rail
  alter vvdd dc = $found_at
  .include benches/lib/trim_search.inc
  echo "code at $found_at V: $&code, alpha $&alpha_found"

  * the rail and the trim pins' high level move to the other end, code held
  alter vvdd dc = $held_at
  set pin_level = $held_at
  .include benches/lib/trim_pins.inc
  ac lin 1 123e6 123e6
  let held_alpha = mag(v(inp, inn))
  echo "alpha with the code found at $found_at V held at $held_at V: $&held_alpha"
  set held = "$&held_alpha"
  setplot const
  if $held < alpha_sag
    let alpha_sag = $held
  end
end
echo "alpha_sag = $&alpha_sag"
.endc
.end
