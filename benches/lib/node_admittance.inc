* Node loss: include inside .control after the trim search. Needs rcoil, vemf and
* iinj (an AC current source across inp and inn). The coil is removed and 1 A is
* driven into the node, so its parallel resistance is 1/Re(Y) whatever the detuning.
alter rcoil 1e12
alter vemf acmag = 0
alter iinj acmag = 1
ac lin 1 123e6 123e6
let rx_kohm = 1 / real(1 / v(inp, inn)) / 1000
echo "rx_kohm = $&rx_kohm"
