// Kapnor receive front end: behavioural blocks, one module a block.
// Continuous time only (no cross, timer, transition, idtmod or absdelay): OpenVAF
// compiles those and gets them wrong. Signals are small-signal voltages about 0 V;
// the bias points stay in the transistor netlists. Every parameter comes from a deck
// of its block alone (scripts/model.py): each module carries its own input
// admittance, so the chain composes the loading itself. A differential port's
// admittance Y sits on each side as 2 Y to ground, so the node's common mode is
// defined; these modules model the differential mode only.

`include "constants.vams"
`include "disciplines.vams"

// the resonant node's own parts: fixed capacitor and trim bank at the code, seen across
// the node (g + jwc differentially); the core's input admittance is the LNA's
module kapnor_tank(np, nn);
  inout np, nn;
  electrical np, nn;
  parameter real c_node = 51.2e-12 from (0:inf);   // capacitance at the trimmed code
  parameter real g_node = 7e-6 from (0:inf);       // loss of the tank and the bank

  analog begin
    I(np) <+ 2 * g_node * V(np) + 2 * c_node * ddt(V(np));
    I(nn) <+ 2 * g_node * V(nn) + 2 * c_node * ddt(V(nn));
  end
endmodule

// blanking switch across the node: on conductance steered by tx_blank
module kapnor_blank(np, nn, ctl);
  inout np, nn;
  input ctl;
  electrical np, nn, ctl;
  parameter real g_on = 0.1 from (0:inf);          // added node conductance, switch on
  parameter real v_on = 0.9;                       // control level at half conductance
  parameter real v_slope = 0.05 from (0:inf);      // control span of the turn-on

  real on;

  analog begin
    on = 0.5 * (1 + tanh((V(ctl) - v_on) / v_slope));
    I(np, nn) <+ g_on * on * V(np, nn);
  end
endmodule

// pseudo-differential common-source LNA with cascode, as a two-port on each side:
// input admittance, a reverse transcapacitance (the drain-gate coupling through the
// cascode), the input device's gm into the output admittance r || c. The output
// current limits softly at i_sat (measured with the output shorted).
module kapnor_lna(inp, inn, outp, outn);
  input inp, inn;
  output outp, outn;
  electrical inp, inn, outp, outn;
  parameter real g_in = 4e-6 from [0:inf);         // input conductance, each side
  parameter real c_in = 0.65e-12 from [0:inf);     // input capacitance, each side
  parameter real c_rev = 0.2e-15 from [0:inf);     // output-to-input transcapacitance
  parameter real gm = 12e-3 from (0:inf);          // input device transconductance
  parameter real r_load = 1.7e3 from (0:inf);      // output resistance, each side
  parameter real c_load = 0.1e-12 from [0:inf);    // output capacitance, each side
  parameter real i_sat = 4e-3 from (0:inf);        // difference-current limit

  real i_out;

  analog begin
    i_out = i_sat * tanh(gm * V(inp, inn) / i_sat);
    I(inp) <+ g_in * V(inp) + c_in * ddt(V(inp)) - c_rev * ddt(V(outp));
    I(inn) <+ g_in * V(inn) + c_in * ddt(V(inn)) - c_rev * ddt(V(outn));
    I(outp) <+ 0.5 * i_out + V(outp) / r_load + c_load * ddt(V(outp));
    I(outn) <+ -0.5 * i_out + V(outn) / r_load + c_load * ddt(V(outn));
  end
endmodule

// resistively loaded differential pair behind its coupling capacitors, the same
// two-port; the difference current limits softly at i_limit (the tail current)
module kapnor_gain(inp, inn, outp, outn);
  input inp, inn;
  output outp, outn;
  electrical inp, inn, outp, outn;
  parameter real g_in = 20e-6 from [0:inf);        // input conductance (gate bias line)
  parameter real c_in = 70e-15 from [0:inf);       // input capacitance, each side
  parameter real c_rev = 10e-15 from [0:inf);      // output-to-input transcapacitance (Miller)
  parameter real gm = 3.4e-3 from (0:inf);         // pair device transconductance
  parameter real r_load = 1.2e3 from (0:inf);      // load resistance, each side
  parameter real c_load = 40e-15 from [0:inf);     // output capacitance, each side
  parameter real i_limit = 0.6e-3 from (0:inf);    // difference-current limit

  real i_out;

  analog begin
    i_out = i_limit * tanh(gm * V(inp, inn) / i_limit);
    I(inp) <+ g_in * V(inp) + c_in * ddt(V(inp)) - c_rev * ddt(V(outp));
    I(inn) <+ g_in * V(inn) + c_in * ddt(V(inn)) - c_rev * ddt(V(outn));
    I(outp) <+ 0.5 * i_out + V(outp) / r_load + c_load * ddt(V(outp));
    I(outn) <+ -0.5 * i_out + V(outn) / r_load + c_load * ddt(V(outn));
  end
endmodule

// Gilbert mixer: the RF pair's current, commutated by a tanh switch of the LO, into
// the PMOS loads. With a hard LO the IF gain is 2/pi gm r_load. The RF and LO pins
// carry their coupling networks' admittances.
module kapnor_mixer(rfp, rfn, lop, lon, outp, outn);
  input rfp, rfn, lop, lon;
  output outp, outn;
  electrical rfp, rfn, lop, lon, outp, outn;
  parameter real g_rf = 40e-6 from [0:inf);        // RF input conductance, each side
  parameter real c_rf = 0.1e-12 from [0:inf);      // RF input capacitance, each side
  parameter real g_lo = 50e-6 from [0:inf);        // LO input conductance, each side
  parameter real c_lo = 30e-15 from [0:inf);       // LO input capacitance, each side
  parameter real gm = 3e-3 from (0:inf);           // RF pair transconductance
  parameter real r_load = 2.5e3 from (0:inf);      // output resistance, each side
  parameter real c_load = 0.1e-12 from [0:inf);    // output capacitance, each side
  parameter real v_switch = 0.1 from (0:inf);      // LO difference for tanh = 0.76

  real i_out;

  analog begin
    i_out = gm * V(rfp, rfn) * tanh(V(lop, lon) / v_switch);
    I(rfp) <+ g_rf * V(rfp) + c_rf * ddt(V(rfp));
    I(rfn) <+ g_rf * V(rfn) + c_rf * ddt(V(rfn));
    I(lop) <+ g_lo * V(lop) + c_lo * ddt(V(lop));
    I(lon) <+ g_lo * V(lon) + c_lo * ddt(V(lon));
    I(outp) <+ 0.5 * i_out + V(outp) / r_load + c_load * ddt(V(outp));
    I(outn) <+ -0.5 * i_out + V(outn) / r_load + c_load * ddt(V(outn));
  end
endmodule

// RC low-pass: series poly into the shunt at the pole node (its MIM, the followers'
// coupling and bias line), then the source-follower buffer
module kapnor_lpf(inp, inn, outp, outn);
  input inp, inn;
  output outp, outn;
  electrical inp, inn, outp, outn, fp, fn;
  parameter real r_series = 1.2e3 from (0:inf);    // series resistance, each side
  parameter real g_shunt = 4e-6 from [0:inf);      // shunt conductance at the pole node
  parameter real c_shunt = 3.9e-12 from (0:inf);   // shunt capacitance at the pole node
  parameter real a_buf = 0.9 from (0:inf);         // follower gain
  parameter real r_out = 400 from (0:inf);         // follower output resistance

  analog begin
    I(inp, fp) <+ V(inp, fp) / r_series;
    I(inn, fn) <+ V(inn, fn) / r_series;
    I(fp) <+ g_shunt * V(fp) + c_shunt * ddt(V(fp));
    I(fn) <+ g_shunt * V(fn) + c_shunt * ddt(V(fn));
    I(outp) <+ (V(outp) - a_buf * V(fp)) / r_out;
    I(outn) <+ (V(outn) - a_buf * V(fn)) / r_out;
  end
endmodule
