* Trim pins at const.code with their high level at $pin_level: include inside .control
foreach bit 0 1 2 3 4 5 6
  let bit_on = floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))
  let pin_v = bit_on * $pin_level
  alter vtrim$bit dc = $&pin_v
end
