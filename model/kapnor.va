// Kapnor receive front end: behavioural blocks, one module a block.
// Continuous time only (no cross, timer, transition, idtmod or absdelay): OpenVAF
// compiles those and gets them wrong. Signals are small-signal voltages about 0 V;
// the bias points stay in the transistor netlists. Each block's input loading is
// held by the stage before it (the admittances are measured in place), so inputs
// here sense without loading.

`include "constants.vams"
`include "disciplines.vams"

// resonant node: fixed capacitor, trim bank, blanking switch and core input, seen
// across the node. Each side carries twice the differential admittance to ground,
// so the node's common mode is defined and the differential admittance is g + jwc.
module kapnor_tank(np, nn);
  inout np, nn;
  electrical np, nn;
  parameter real c_node = 51.5e-12 from (0:inf);   // node capacitance at the trimmed code
  parameter real g_node = 20e-6 from (0:inf);      // node loss, 1/Rx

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

// pseudo-differential common-source LNA with cascode: each device's gm into its
// load r || c; the output current limits softly at i_sat
module kapnor_lna(inp, inn, outp, outn);
  input inp, inn;
  output outp, outn;
  electrical inp, inn, outp, outn;
  parameter real gm = 20e-3 from (0:inf);          // input device transconductance, each side
  parameter real r_load = 1.5e3 from (0:inf);      // load resistance, each side
  parameter real c_load = 0.2e-12 from [0:inf);    // load capacitance, each side
  parameter real i_sat = 4e-3 from (0:inf);        // difference-current limit

  real i_out;

  analog begin
    i_out = i_sat * tanh(gm * V(inp, inn) / i_sat);
    I(outp) <+ 0.5 * i_out + V(outp) / r_load + c_load * ddt(V(outp));
    I(outn) <+ -0.5 * i_out + V(outn) / r_load + c_load * ddt(V(outn));
  end
endmodule

// resistively loaded differential pair: the difference current limits softly at
// i_limit, a fit to the block run's compression (a tail current bounds it)
module kapnor_gain(inp, inn, outp, outn);
  input inp, inn;
  output outp, outn;
  electrical inp, inn, outp, outn;
  parameter real gm = 5e-3 from (0:inf);           // pair device transconductance
  parameter real r_load = 1e3 from (0:inf);        // load resistance, each side
  parameter real c_load = 0.3e-12 from [0:inf);    // load capacitance with the mixer's input
  parameter real i_limit = 1e-3 from (0:inf);      // difference-current limit

  real i_out;

  analog begin
    i_out = i_limit * tanh(gm * V(inp, inn) / i_limit);
    I(outp) <+ 0.5 * i_out + V(outp) / r_load + c_load * ddt(V(outp));
    I(outn) <+ -0.5 * i_out + V(outn) / r_load + c_load * ddt(V(outn));
  end
endmodule

// Gilbert mixer: the RF pair's current, commutated by a tanh switch of the LO,
// into the PMOS loads. With a hard LO the IF gain is 2/pi gm r_load.
module kapnor_mixer(rfp, rfn, lop, lon, outp, outn);
  input rfp, rfn, lop, lon;
  output outp, outn;
  electrical rfp, rfn, lop, lon, outp, outn;
  parameter real gm = 1e-3 from (0:inf);           // RF pair transconductance
  parameter real r_load = 10e3 from (0:inf);       // load resistance, each side
  parameter real c_load = 1e-12 from [0:inf);      // load capacitance with the low-pass
  parameter real v_switch = 0.1 from (0:inf);      // LO difference for tanh = 0.76

  real i_out;

  analog begin
    i_out = gm * V(rfp, rfn) * tanh(V(lop, lon) / v_switch);
    I(outp) <+ 0.5 * i_out + V(outp) / r_load + c_load * ddt(V(outp));
    I(outn) <+ -0.5 * i_out + V(outn) / r_load + c_load * ddt(V(outn));
  end
endmodule

// first-order RC low-pass, then the source-follower buffer into its load
module kapnor_lpf(inp, inn, outp, outn);
  input inp, inn;
  output outp, outn;
  electrical inp, inn, outp, outn, fp, fn;
  parameter real f_pole = 12e6 from (0:inf);       // RC corner
  parameter real a_buf = 0.8 from (0:inf);         // follower gain
  parameter real r_out = 200 from (0:inf);         // follower output resistance

  real tau;

  analog begin
    tau = 1 / (2 * `M_PI * f_pole);
    I(fp) <+ V(fp) - V(inp) + tau * ddt(V(fp));
    I(fn) <+ V(fn) - V(inn) + tau * ddt(V(fn));
    I(outp) <+ (V(outp) - a_buf * V(fp)) / r_out;
    I(outn) <+ (V(outn) - a_buf * V(fn)) / r_out;
  end
endmodule
