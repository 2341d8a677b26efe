Kapnor model bench, transistors: the receiver's trim code, node level and chain gain at 123 MHz
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include benches/lib/receiver.inc

* large-signal drive of the node, 1 ohm a side through 10 nF; opened for the AC runs
vdrvp drvp 0 dc 0 sin(0 0 123e6)
vdrvn drvn 0 dc 0 sin(0 0 123e6)
rdrvp drvp drvp1 1
rdrvn drvn drvn1 1
cdrvp drvp1 inp 10n
cdrvn drvn1 inn 10n

.control
set num_threads=1
alter rdrvp 1e12
alter rdrvn 1e12
.include benches/lib/trim_search.inc
echo "block code $&code 0"

* the node's DC at the code, for the node's own parts alone
op
let dc = (v(inp) + v(inn)) / 2
echo "block node_dc $&dc 0"

* the chain from the coil emf (1 V) to the node and to the gain-stage output
ac lin 1 123e6 123e6
let node = v(inp, inn)
let chain = v(xrx.rfp, xrx.rfn)
let re = real(chain)
let im = imag(chain)
echo "block chain_123e6 $&re $&im"
let re = real(node)
let im = imag(node)
echo "block node_123e6 $&re $&im"

* large signal, for the records only (no parameter takes them): the node driven at
* three amplitudes, fundamentals over the last ten periods by their sine and cosine sums
alter rdrvp 1
alter rdrvn 1
foreach amp 1m 8m 48m
  let half = $amp / 2
  let nhalf = -half
  alter @vdrvp[sin] = [ 0 $&half 123e6 ]
  alter @vdrvn[sin] = [ 0 $&nhalf 123e6 ]
  tran 0.1n 180n 98.6992n
  linearize v(inp) v(inn) v(xrx.xcore.lnap) v(xrx.xcore.lnan) v(xrx.rfp) v(xrx.rfn)
  let wt = 2 * pi * 123e6 * time
  let vin = v(inp) - v(inn)
  let vlna = v(xrx.xcore.lnap) - v(xrx.xcore.lnan)
  let vout = v(xrx.rfp) - v(xrx.rfn)
  let c = 2 * mean(vin * cos(wt))
  let s = 2 * mean(vin * sin(wt))
  echo "block node_$amp $&c $&s"
  let c = 2 * mean(vlna * cos(wt))
  let s = 2 * mean(vlna * sin(wt))
  echo "block lna_$amp $&c $&s"
  let c = 2 * mean(vout * cos(wt))
  let s = 2 * mean(vout * sin(wt))
  echo "block gain_$amp $&c $&s"
end
.endc
.end
