Kapnor model parameters: mixer, low-pass and buffer in place, LO held
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include benches/lib/receiver.inc

* the LO difference at the switch gates held by a floating source, so that AC runs
* see the switch steered; the gates' common mode stays the mixer's own
vsw xrx.xmix.lgp xrx.xmix.lgn dc 0.8

* test currents into the mixer's input and output and the buffer's output
iinj_rf xrx.rfn xrx.rfp dc 0 ac 0
iinj_mix xrx.mixn xrx.mixp dc 0 ac 0
iinj_if ifn ifp dc 0 ac 0

.control
set num_threads=1
alter vemf acmag = 0

* RF pair's transconductance at 123 MHz: RF to mixer output, switch steered fully
* and barely
alter iinj_rf acmag = 1
foreach lo 0.8 0.03
  alter vsw dc = $lo
  ac lin 1 123e6 123e6
  let h = v(xrx.mixp, xrx.mixn) / v(xrx.rfp, xrx.rfn)
  let re = real(h)
  let im = imag(h)
  echo "block mix_$lo $&re $&im"
end
alter vsw dc = 0.8
alter iinj_rf acmag = 0

* mixer output impedance with the low-pass on it, at the RF and at the IF
alter iinj_mix acmag = 1
foreach freq 123e6 5e6 12e6
  ac lin 1 $freq $freq
  let z = v(xrx.mixp, xrx.mixn)
  let re = real(z)
  let im = imag(z)
  echo "block zmix_$freq $&re $&im"
  let h = v(ifp, ifn) / v(xrx.mixp, xrx.mixn)
  let re = real(h)
  let im = imag(h)
  echo "block lpf_$freq $&re $&im"
end
alter iinj_mix acmag = 0

* buffer output impedance into the bench's load
alter iinj_if acmag = 1
ac lin 1 5e6 5e6
let z = v(ifp, ifn)
let re = real(z)
let im = imag(z)
echo "block zif $&re $&im"
.endc
.end
