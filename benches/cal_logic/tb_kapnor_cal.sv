`timescale 1ns / 1ps

// Self-checking bench of kapnor_cal around the model's tank: the IF period follows the
// code as the model's tank does at each corner (tests/cases/cal_tank/CORNER.txt), the LO
// clock runs only while cal or busy is high, as the squarer gates it, and the expected
// code is worked out here, the nearest to 123 MHz.
module tb_kapnor_cal;

  localparam real F_LO = 118.0e6;
  localparam real F_RX = 123.0e6;
  localparam real T_LO = 1.0e9 / F_LO;   // ns
  real osc_up_ns = 1500.0;               // oscillation up after osc_en rises
  localparam real IF_MIN = 0.3e6;        // below this the slicer gives no edges
  // The threshold sits half a nominal LSB (0.125% of 123 MHz) below 5 MHz. The last two
  // steps count over 8 periods (about 0.17 LSB a count), the coarse ones over 4 (0.34 LSB),
  // and a coarse step misjudged at its own trial code leaves the search one code from the
  // nearest; so a found code is accepted where its resonance lies within 0.5 + TIE of the
  // local LSB from 123 MHz
  localparam real TIE = 0.35;
  localparam real TIMEOUT_NS = 60000.0;

  logic rst_n = 1'b1, cal = 1'b0, auto_sel = 1'b1, pd = 1'b0, tx_blank = 1'b0, ready = 1'b1;
  logic [6:0] pins = 7'd21;
  logic lo = 1'b0, if_clk = 1'b0;
  wire clk;
  wire [6:0] code;
  wire osc_en, busy, done, status;

  kapnor_cal dut (.clk, .if_clk, .rst_n, .cal, .auto(auto_sel), .pd, .tx_blank, .ready, .pins,
                  .code, .osc_en, .busy, .done, .status);

  // LO squarer: on while cal or busy is high
  always #(T_LO / 2.0) lo = ~lo;
  assign clk = lo & (cal | busy);

  // tank model: f_tank at each code, the coil's L scaled by l_factor
  real f_table [0:127];
  real l_factor = 1.0;
  bit dead = 1'b0;
  real osc_since = 0.0;

  function automatic real f_tank(input int c);
    return f_table[c] / $sqrt(l_factor);
  endfunction

  always @(posedge osc_en) osc_since = $realtime;

  // IF from the slicer: one edge a half period while the oscillation is up
  real f_if, half_ns;
  initial forever begin
    if (osc_en && !dead && $realtime - osc_since >= osc_up_ns) begin
      f_if = f_tank(code) - F_LO;
      if (f_if < 0) f_if = -f_if;
      if (f_if < IF_MIN) begin
        if_clk = 1'b0;
        #(T_LO);
      end else begin
        half_ns = 0.5e9 / f_if;
        #(half_ns) if_clk = ~if_clk;
      end
    end else begin
      if_clk = 1'b0;
      #(T_LO / 3.0);
    end
  end

  int failures = 0, unknown_outputs = 0;
  real cal_time_max = 0.0;
  logic [6:0] last_found;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s (at %0.1f ns)", what, $realtime);
  endtask

  task automatic load_table(input string corner);
    string path, line;
    int fd, c, n;
    real f;
    path = {"tests/cases/cal_tank/", corner, ".txt"};
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ERROR no table %s", path);
      $finish(1);
    end
    n = 0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%d %f", c, f) != 2 || c != n || f < 80e6 || f > 180e6) begin
        $display("ERROR %s: unreadable line %0d: %s", path, n, line);
        $finish(1);
      end
      f_table[c] = f;
      n++;
    end
    $fclose(fd);
    if (n != 128) begin
      $display("ERROR %s holds %0d codes, not 128", path, n);
      $finish(1);
    end
    for (c = 1; c < 128; c++)
      if (!(f_table[c] < f_table[c-1])) begin
        $display("ERROR %s: f_tank does not fall from code %0d to %0d", path, c - 1, c);
        $finish(1);
      end
  endtask

  // the nearest code to 123 MHz, and how far a code's resonance lies from it in LSB
  function automatic int nearest();
    int best = 0;
    for (int c = 1; c < 128; c++)
      if ((f_tank(c) - F_RX) ** 2 < (f_tank(best) - F_RX) ** 2) best = c;
    return best;
  endfunction

  function automatic real off_lsb(input int c, input int near);
    real lsb = near < 127 ? f_tank(near) - f_tank(near + 1) : f_tank(near - 1) - f_tank(near);
    real d = (f_tank(c) - F_RX) / lsb;
    return d < 0 ? -d : d;
  endfunction

  // each output bit that is x or z
  task automatic count_unknown();
    logic [10:0] outputs;
    outputs = {code, osc_en, busy, done, status};
    foreach (outputs[k])
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_outputs++;
  endtask

  // a calibration from cal rising to done; the result is checked against the tank
  task automatic calibrate(input string name);
    real t0;
    int expected, found;
    bit expected_status;
    cal = 1'b0;
    #(50);
    cal = 1'b1;
    t0 = $realtime;
    fork
      begin
        wait (done === 1'b0);
        wait (done === 1'b1 && busy === 1'b0);
      end
      #(TIMEOUT_NS);
    join_any
    disable fork;
    if (done !== 1'b1) begin
      fail({name, ": no done within the time-out"});
      cal = 1'b0;
      return;
    end
    if ($realtime - t0 > cal_time_max) cal_time_max = $realtime - t0;
    #(20);
    found = code;
    last_found = code;
    expected = dead ? 0 : nearest();
    expected_status = expected == 0 || expected == 127;
    if (auto_sel && code !== found[6:0]) fail({name, ": the bank does not take the result"});
    if (osc_en !== 1'b0) fail({name, ": osc_en still high after done"});
    if (expected_status && found != expected) fail($sformatf("%s: found %0d, expected %0d (out of range)", name, found, expected));
    else if (!expected_status && found != expected && !(off_lsb(found, expected) <= 0.5 + TIE && (found - expected) ** 2 == 1))
      fail($sformatf("%s: found %0d (%.2f LSB off), expected %0d", name, found, off_lsb(found, expected), expected));
    if (status !== (found == 0 || found == 127)) fail({name, ": status wrong"});
    $display("case %s: found %0d expected %0d (%.2f LSB) status %0d in %.2f us", name, found, expected,
             off_lsb(found, expected), status, ($realtime - t0) / 1000.0);
    cal = 1'b0;
    #(100);
  endtask

  // an abort part-way through, then a new calibration
  task automatic abort_by(input string which);
    logic [6:0] last_result;
    last_result = code;
    cal = 1'b0;
    #(50);
    cal = 1'b1;
    #(8000);
    if (osc_en !== 1'b1 || busy !== 1'b1) fail({"abort by ", which, ": not calibrating at 8 us"});
    if (which == "pd") pd = 1'b1;
    else if (which == "tx_blank") tx_blank = 1'b1;
    else cal = 1'b0;
    #(0.1);
    if (osc_en !== 1'b0) fail({"abort by ", which, ": osc_en did not fall at once"});
    if (code !== last_result) fail({"abort by ", which, ": the bank did not return to the last result at once"});
    #(500);
    if (busy !== 1'b0) fail({"abort by ", which, ": still busy"});
    if (done !== 1'b0) fail({"abort by ", which, ": done is high"});
    if (code !== last_result) fail({"abort by ", which, ": the result changed"});
    pd = 1'b0;
    tx_blank = 1'b0;
    #(200);
    if (which != "cal" && (busy !== 1'b0 || osc_en !== 1'b0)) fail({"abort by ", which, ": restarted without a new cal"});
    calibrate({"after abort by ", which});
  endtask

  string corners [4] = '{"tt", "ss_cold", "ss_hot", "ff_hot"};
  real coils [5] = '{1.0, 1.05, 0.95, 1.10, 0.90};

  initial begin
    // reset test: every output known during and after rst_n, with the clock stopped
    #(5) rst_n = 1'b0;
    #(10);
    count_unknown();

    rst_n = 1'b1;
    #(10);
    count_unknown();
    if (code !== 7'd64 || done !== 1'b0 || status !== 1'b0 || osc_en !== 1'b0 || busy !== 1'b0)
      fail("reset: outputs are not code 64, idle and not done");
    auto_sel = 1'b0;
    #(1);
    if (code !== pins) fail("reset: auto low does not pass the pins");
    auto_sel = 1'b1;
    $display("reset: unknown outputs %0d (code %b osc_en %b busy %b done %b status %b)", unknown_outputs, code, osc_en, busy, done, status);

    // every corner's table, with the coil as it is and 5% and 10% off in L both ways
    foreach (corners[k]) begin
      load_table(corners[k]);
      foreach (coils[j]) begin
        l_factor = coils[j];
        calibrate($sformatf("%s, L x %.2f", corners[k], coils[j]));
      end
    end

    // a tank near the fold: below the range, the tank at code 64 just above and just
    // below the LO
    load_table("ss_hot");
    l_factor = (f_table[64] / 118.4e6) ** 2;
    calibrate("ss_hot, tank at code 64 at 118.4 MHz");
    l_factor = (f_table[64] / 117.6e6) ** 2;
    calibrate("ss_hot, tank at code 64 at 117.6 MHz");

    // no oscillation at all
    load_table("tt");
    l_factor = 1.0;
    dead = 1'b1;
    calibrate("tt, dead oscillation");
    dead = 1'b0;
    calibrate("tt, oscillating again");

    // an oscillation that takes 4.5 us to come up, near the logic's longest wait
    osc_up_ns = 4500.0;
    calibrate("tt, oscillation up after 4.5 us");
    osc_up_ns = 1500.0;

    // aborts, each followed by a new calibration
    abort_by("pd");
    abort_by("tx_blank");
    abort_by("cal");

    // a request before the bank is ready waits for it
    ready = 1'b0;
    cal = 1'b0;
    #(50);
    cal = 1'b1;
    #(5000);
    if (osc_en !== 1'b0 || busy !== 1'b1) fail("before ready: not waiting");
    ready = 1'b1;
    cal = 1'b0;
    #(10);
    if (busy !== 1'b0) fail("before ready: cal low did not end the wait");
    calibrate("tt, after waiting for ready");

    // auto low gives the pins, auto high the result
    auto_sel = 1'b0;
    #(1);
    if (code !== pins) fail("auto low: the bank does not take the pins");
    auto_sel = 1'b1;
    #(1);
    if (code !== last_found) fail("auto high: the bank does not take the result");

    $display("cal_time_us = %.3f", cal_time_max / 1000.0);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
