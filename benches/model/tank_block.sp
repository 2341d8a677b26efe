Kapnor model parameters: the resonant node's own parts alone (tank, trim bank at the code, blanking switch, oscillator off)
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* the parts on the node as in kapnor_rx, biased by kapnor_bias
vvdd vdd 0 {vdd}
vpd pd 0 0
xbias ib_lna ib_cas ib_gain ib_mix ib_lpf ib_trim ib_osc pd vdd 0 kapnor_bias
xtank inp inn 0 kapnor_tank
xtrim inp inn trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_trim vgate 0 kapnor_trim
xblank inp inn tx_blank vdd 0 kapnor_blank
xosc inp inn osc_en ib_osc vdd 0 kapnor_osc
vosc_en osc_en 0 0

* the node's DC at the receiver's level, which the LNA's gate lines set from ib_lna, held
* through 1 H a side (773 Mohm at 123 MHz); the trim bank's pre-charge takes the same level
vgate vgate 0 NODE_DC
ldcp vgate inp 1
ldcn vgate inn 1

* trim pins at the code, blanking off
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vblank tx_blank 0 0

* AC test current into the node
iinj inn inp dc 0 ac 1

.control
set num_threads=1
op
let code = TRIM_CODE
let v_on = v(vdd)
set pin_level = "$&v_on"
.include benches/lib/trim_pins.inc

* node impedance, blanking off and on
ac lin 1 123e6 123e6
let z = v(inp, inn)
let re = real(z)
let im = imag(z)
echo "block tank_z $&re $&im"
alter vblank dc = $pin_level
ac lin 1 123e6 123e6
let z = v(inp, inn)
let re = real(z)
let im = imag(z)
echo "block tank_zblank $&re $&im"
alter vblank dc = 0

* the bank's steps for the calibration's tank tables: every bit off, then each bit alone
foreach bit 0 1 2 3 4 5 6
  alter vtrim$bit dc = 0
end
ac lin 1 123e6 123e6
let z = v(inp, inn)
let re = real(z)
let im = imag(z)
echo "block tank_z_code0 $&re $&im"
foreach bit 0 1 2 3 4 5 6
  alter vtrim$bit dc = $pin_level
  ac lin 1 123e6 123e6
  let z = v(inp, inn)
  let re = real(z)
  let im = imag(z)
  echo "block tank_z_bit$bit $&re $&im"
  alter vtrim$bit dc = 0
end
.endc
.end
