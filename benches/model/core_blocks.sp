Kapnor model parameters: tank, LNA and gain stage in place at the trimmed code
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include benches/lib/receiver.inc

* test currents into the LNA and gain-stage outputs
iinj_lna xrx.xcore.lnan xrx.xcore.lnap dc 0 ac 0
iinj_gain xrx.rfn xrx.rfp dc 0 ac 0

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

* transistor chain and stage gains in place, 1 V emf driving the tank
ac lin 1 123e6 123e6
let chain = v(xrx.rfp, xrx.rfn)
let a1 = v(xrx.xcore.lnap, xrx.xcore.lnan) / v(inp, inn)
let a2 = v(xrx.rfp, xrx.rfn) / v(xrx.xcore.lnap, xrx.xcore.lnan)
let re = real(chain)
let im = imag(chain)
echo "block chain_123e6 $&re $&im"
let re = real(a1)
let im = imag(a1)
echo "block a1_123e6 $&re $&im"
let re = real(a2)
let im = imag(a2)
echo "block a2_123e6 $&re $&im"

* output impedances of the LNA and the gain stage, 1 A between the outputs
alter vemf acmag = 0
alter iinj_lna acmag = 1
ac lin 1 123e6 123e6
let z = v(xrx.xcore.lnap, xrx.xcore.lnan)
let re = real(z)
let im = imag(z)
echo "block z1_123e6 $&re $&im"
alter iinj_lna acmag = 0
alter iinj_gain acmag = 1
ac lin 1 123e6 123e6
let z = v(xrx.rfp, xrx.rfn)
let re = real(z)
let im = imag(z)
echo "block z2_123e6 $&re $&im"
alter iinj_gain acmag = 0

* node impedance with the coil removed, blanking off and on
alter rcoil 1e12
alter iinj acmag = 1
ac lin 1 123e6 123e6
let z = v(inp, inn)
let re = real(z)
let im = imag(z)
echo "block znode $&re $&im"
alter vblank dc = $ts_vsup
ac lin 1 123e6 123e6
let z = v(inp, inn)
let re = real(z)
let im = imag(z)
echo "block zblank $&re $&im"
alter vblank dc = 0
alter iinj acmag = 0

* large signal: the node driven at three amplitudes, fundamentals over the last
* ten periods by their sine and cosine sums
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
