bias start-up: supply ramp 0 to vdd in 10 us from every node at zero

* supply ramp, ends at 10 us
vvdd vdd 0 pwl(0 0 10u {vdd})
vpd pd 0 0

xbias lna cas gain mix lpf trm osc pd vdd 0 kapnor_bias

* consumer diodes, the sensed one through a 0 V source
vsense lna lnad 0
xdlna lnad lnad 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdcas cas cas 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdgain gain gain 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdmix mix mix 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdlpf lpf lpf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdosc osc osc 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* the trim bank's off-level stack (about 1 V, 1.19 V at ss, -40 C): a PMOS over an NMOS diode
xdtrp trd trd trm trm sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdtrn trd trd 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=160 m=160

.control
set num_threads=1
* probe xbias.x25 is xms3, the start-up kick (one finger in the extraction)
save i(vsense) @m.xbias.x25.msky130_fd_pr__nfet_01v8[id]
tran 20n 40u 0 20n uic

* last point outside 2% of the final current, counted from the ramp's end
let ilna = i(vsense)
let n = length(ilna)
let ifin = ilna[n-1]
let err = abs(ilna/ifin - 1)
let tlast = 0
let k = 0
while k < n
  if err[k] > 0.02
    let tlast = time[k]
  end
  let k = k + 1
end
let settle = tlast*1e6 - 10
if settle < 0
  let settle = 0
end
let ifinua = ifin*1e6
let istart = @m.xbias.x25.msky130_fd_pr__nfet_01v8[id]
let istartna = istart[n-1]*1e9
echo "settle_us = $&settle"
echo "i_final_ua = $&ifinua"
echo "istart_na = $&istartna"
.endc
.end
