* Node loss by block, the control part of benches/lib/node_shares.inc: include
* inside .control once the trim pins hold the code. Prints each block's share of
* the node's differential conductance in uS, and their sum beside 1/Rx.
op
let sh_cm = (v(inp) + v(inn)) / 2
alter vshcm dc = $&sh_cm
echo "node dc for the shares = $&sh_cm V"
alter vemf acmag = 0
alter iinj acmag = 0
ac lin 1 123e6 123e6
* current into a block's p terminal is -i(source); differential drive is 1 V
let g_cfix_us = real(i(vshtn) - i(vshtp)) / 2 * 1e6
let g_trim_us = real(i(vshrn) - i(vshrp)) / 2 * 1e6
let g_blank_us = real(i(vshbn) - i(vshbp)) / 2 * 1e6
let g_core_us = real(i(vshcn) - i(vshcp)) / 2 * 1e6
let g_osc_us = real(i(vshon) - i(vshop)) / 2 * 1e6
let g_sum_us = g_cfix_us + g_trim_us + g_blank_us + g_core_us + g_osc_us
echo "g_cfix_us = $&g_cfix_us"
echo "g_trim_us = $&g_trim_us"
echo "g_blank_us = $&g_blank_us"
echo "g_core_us = $&g_core_us"
echo "g_osc_us = $&g_osc_us"
* the oscillator's capacitance while off, differential, counted in Cfix
let c_osc_ff = imag(i(vshon) - i(vshop)) / 2 / (2 * pi * 123e6) * 1e15
echo "c_osc_ff = $&c_osc_ff"
echo "g_sum_us = $&g_sum_us"
* the core's share from 1 MHz to 10 GHz: the neutralisation must leave it lossy everywhere
ac dec 10 1e6 1e10
let g_core_band_us = real(i(vshcn) - i(vshcp)) / 2 * 1e6
let g_core_min_us = vecmin(g_core_band_us)
echo "g_core_min_us = $&g_core_min_us"
