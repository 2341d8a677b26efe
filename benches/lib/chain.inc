* Kapnor chain body: the receiver on its bench, trimmed, then a 2 us transient; writes the
* node and the IF to chain.txt for scripts/fourier.py. Included by benches/chain.sp and by
* benches/lpf_chain.sp, which brings the receiver's cells itself
.include benches/lib/receiver.inc

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

tran 0.1n 2u 0 0.1n
meas tran idd avg i(vvdd) from=1u to=2u
let idd_ma = -idd * 1000
echo "idd_ma = $&idd_ma"

let vnode = v(inp) - v(inn)
let vif = v(ifp) - v(ifn)
wrdata chain.txt vnode vif
.endc
