Kapnor trim bank: switch time constants and bank loss at the trimmed code

vvdd vdd 0 {vdd}
vpd pd 0 0

* coil and its emf, bench only (noise at 300 K set in the control block)
lcoil inp mid 32.5n
rcoil mid x 0.158
vemf x inn dc 0 ac 1

* node DC, bench only: a lossless choke stands in for the LNA's gate bias,
* because leakage through a Gohm bias would move the node's junction capacitance
lbias inp vbias 1
vbias vbias 0 dc 0.6

* the resonant node; the bank's node hold (off at DC) goes to the node's DC source
xtank inp inn 0 kapnor_tank
xtrim inp inn trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_trim vbias 0 kapnor_trim
xblank inp inn blank vdd 0 kapnor_blank
vblank blank 0 dc 0
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 0
vtrim6 trim6 0 dc 0

* the bank's off level from its bias output, as in kapnor_rx; the other
* outputs into a 0.6 V bench source standing in for their consumers
xbias bo bo bo bo bo ib_trim bo pd vdd 0 kapnor_bias
vbo bo 0 dc 0.6

* LNA gate load stand-in, bench only: 0.2 pF differential
xgates inp inn sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85

* a second bank alone, driven differentially about 0.6 V; its node hold (off at
* DC) to the drive's common mode
vcm cm 0 dc 0.6
vdrvp bp cm dc 0 ac 0.5
vdrvn bn cm dc 0 ac 0.5 180
xbank bp bn bank0 bank1 bank2 bank3 bank4 bank5 bank6 ib_bank cm 0 kapnor_trim
* its own off level, from a second bias cell
xbiasb bo bo bo bo bo ib_bank bo pd vdd 0 kapnor_bias
vbank0 bank0 0 dc 0
vbank1 bank1 0 dc 0
vbank2 bank2 0 dc 0
vbank3 bank3 0 dc 0
vbank4 bank4 0 dc 0
vbank5 bank5 0 dc 0
vbank6 bank6 0 dc 0

.control
set num_threads=1
let omega = 2 * pi * 123e6

* coil resistance noise at 300 K at any corner
op
let tr_t = @rcoil[temp]
let tr_dt = 26.85 - tr_t
alter rcoil dtemp = $&tr_dt

.include benches/lib/trim_search.inc

* node at the trimmed code
ac lin 1 123e6 123e6
let tr_node = v(inp,inn)
let tr_ph = 180 / pi * cph(tr_node)
echo "code = $&code"
echo "alpha = $&alpha_found"
echo "node_phase_deg = $&tr_ph"

* supply level for a bank bit that is on
op
let tr_vs = v(vdd)
set tr_vsup = "$&tr_vs"

* each bit alone against all off: tau = dG / (omega dB)
ac lin 1 123e6 123e6
let tr_y = -i(vdrvp)
let tr_g = real(tr_y)
let tr_b = imag(tr_y)
set tr_g0 = "$&tr_g"
set tr_b0 = "$&tr_b"
set tr_worst = 0
foreach tr_bit 0 1 2 3 4 5 6
  alter vbank$tr_bit dc = $tr_vsup
  ac lin 1 123e6 123e6
  let tr_y = -i(vdrvp)
  let tr_tau = (real(tr_y) - $tr_g0) / (imag(tr_y) - $tr_b0) / omega * 1e12
  let tr_step = (imag(tr_y) - $tr_b0) / omega * 1e12
  echo "bit $tr_bit: step $&tr_step pF, tau $&tr_tau ps"
  if tr_tau > $tr_worst
    set tr_worst = "$&tr_tau"
  end
  alter vbank$tr_bit dc = 0
end
echo "tau_ps = $tr_worst"

* the bank alone at the trimmed code
let tr_rest = code
let tr_bit = floor(tr_rest / 64)
let tr_rest = tr_rest - 64 * tr_bit
let tr_v = tr_bit * $tr_vsup
alter vbank6 dc = $&tr_v
let tr_bit = floor(tr_rest / 32)
let tr_rest = tr_rest - 32 * tr_bit
let tr_v = tr_bit * $tr_vsup
alter vbank5 dc = $&tr_v
let tr_bit = floor(tr_rest / 16)
let tr_rest = tr_rest - 16 * tr_bit
let tr_v = tr_bit * $tr_vsup
alter vbank4 dc = $&tr_v
let tr_bit = floor(tr_rest / 8)
let tr_rest = tr_rest - 8 * tr_bit
let tr_v = tr_bit * $tr_vsup
alter vbank3 dc = $&tr_v
let tr_bit = floor(tr_rest / 4)
let tr_rest = tr_rest - 4 * tr_bit
let tr_v = tr_bit * $tr_vsup
alter vbank2 dc = $&tr_v
let tr_bit = floor(tr_rest / 2)
let tr_rest = tr_rest - 2 * tr_bit
let tr_v = tr_bit * $tr_vsup
alter vbank1 dc = $&tr_v
let tr_v = tr_rest * $tr_vsup
alter vbank0 dc = $&tr_v
ac lin 1 123e6 123e6
let tr_y = -i(vdrvp)
let tr_kohm = 1e-3 / real(tr_y)
let tr_cpf = imag(tr_y) / omega * 1e12
echo "bank_kohm = $&tr_kohm"
echo "bank_pf = $&tr_cpf"
.endc
.end
