`timescale 1ns / 1ps

// Calibration of the tank's trim code. On a rising cal we make the tank oscillate (osc_en)
// and time the IF that the mixer makes of it against the LO: more LO cycles than a threshold
// over M IF periods means the tank sits below about 123 MHz, so the bit under trial is
// cleared. A first measurement at code 0 catches a tank below the range; then seven steps of
// successive approximation from 64 leave the nearest code in the result register, which the
// bank takes while auto is high. The coarse steps count over fewer periods than the last
// FINE_BITS steps, which set the code's last bits and need the finer count.
module kapnor_cal #(
    parameter int M_COARSE    = 4,    // IF periods a measurement, code 0 and the coarse bits
    parameter int THR_COARSE  = 95,   // LO cycles over M_COARSE periods at half a code below 5 MHz
    parameter int M_FINE      = 8,    // IF periods a measurement, the last FINE_BITS bits
    parameter int THR_FINE    = 191,  // LO cycles over M_FINE periods at the same IF
    parameter int FINE_BITS   = 2,
    parameter int UP_EDGES    = 8,    // IF edges that show the oscillation is up at code 0
    parameter int STARTUP     = 600,  // LO cycles at most for it to come up (about 5 us)
    parameter int SETTLE      = 48    // LO cycles after each code change (0.41 us)
) (
    input  logic       clk,       // from the LO squarer, running while cal or busy is high
    input  logic       if_clk,    // from the IF slicer, asynchronous
    input  logic       rst_n,     // asynchronous
    input  logic       cal,
    input  logic       auto,
    input  logic       pd,
    input  logic       tx_blank,
    input  logic       ready,     // the bank's power-up hold has let go
    input  logic [6:0] pins,
    output logic [6:0] code,
    output logic       osc_en,
    output logic       busy,
    output logic       done,
    output logic       status     // the result lies at either end of the range
);

  localparam int CW = $clog2(STARTUP + 1) > $clog2(THR_FINE + 2) ?
                      $clog2(STARTUP + 1) : $clog2(THR_FINE + 2);
  localparam int PW = $clog2((M_FINE > UP_EDGES ? M_FINE : UP_EDGES) + 1);

  typedef enum logic [2:0] {IDLE, WAIT_READY, WAIT, FIRST_EDGE, COUNT} state_t;

  // Any abort stops a calibration at once, clock or no clock: the squarer may stop
  // with it, so nothing here waits for a synchronised copy
  logic abort, run_clear_n, cal_clear_n;
  assign abort = pd | tx_blank | ~cal;
  assign run_clear_n = rst_n & ~abort;
  assign cal_clear_n = rst_n & cal;

  // start detector, cleared by cal low
  logic cal_meta, cal_sync, cal_seen, start;
  always_ff @(posedge clk or negedge cal_clear_n)
    if (!cal_clear_n) {cal_meta, cal_sync, cal_seen} <= '0;
    else begin
      cal_meta <= 1'b1;
      cal_sync <= cal_meta;
      if (start) cal_seen <= 1'b1;
    end
  assign start = cal_sync & ~cal_seen;

  // synchronisers
  logic ready_meta, ready_sync;
  logic [2:0] if_sync;
  logic if_edge;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {ready_sync, ready_meta} <= '0;
      if_sync <= '0;
    end else begin
      {ready_sync, ready_meta} <= {ready_meta, ready};
      if_sync <= {if_sync[1:0], if_clk};
    end
  assign if_edge = if_sync[1] & ~if_sync[2];

  // Search state, also cleared by an abort. Its release needs no synchroniser: it leaves
  // the clear in IDLE, where start is low (cal_sync was cleared too, or cal_seen is set)
  state_t state;
  logic [CW-1:0] cycles;
  logic [PW-1:0] periods;
  logic [6:0] trial;
  logic [2:0] bit_index;
  logic first;       // the measurement at code 0
  logic osc_run;

  // a measurement ends at its last period, or as soon as the count is over its threshold,
  // which also ends a wait for IF edges that do not come
  logic fine, tank_low, measured, finish;
  logic [6:0] final_code;
  assign fine = !first && bit_index < 3'(FINE_BITS);
  assign tank_low = cycles > (fine ? CW'(THR_FINE) : CW'(THR_COARSE));
  assign measured = state == COUNT &&
                    (tank_low || (if_edge && periods == (fine ? PW'(M_FINE - 1) : PW'(M_COARSE - 1))));
  assign finish = measured && (first ? tank_low : bit_index == 3'd0);
  assign final_code = first ? 7'd0 : (tank_low ? trial & ~7'd1 : trial);

  always_ff @(posedge clk or negedge run_clear_n)
    if (!run_clear_n) begin
      state     <= IDLE;
      cycles    <= '0;
      periods   <= '0;
      trial     <= '0;
      bit_index <= 3'd6;
      first     <= 1'b0;
      osc_run   <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) state <= WAIT_READY;

        WAIT_READY:
          if (ready_sync) begin
            state   <= WAIT;
            trial   <= '0;
            first   <= 1'b1;
            osc_run <= 1'b1;
            cycles  <= CW'(STARTUP);
            periods <= '0;
          end

        // at code 0 the wait ends early once the slicer's edges show the oscillation is up;
        // after a code change it runs its length, for the tank and the bank to settle
        WAIT:
          if (cycles == '0 || (first && if_edge && periods == PW'(UP_EDGES - 1))) begin
            state  <= FIRST_EDGE;
            cycles <= '0;
          end else begin
            cycles <= cycles - 1'b1;
            if (first && if_edge) periods <= periods + 1'b1;
          end

        FIRST_EDGE:
          if (if_edge) begin
            state   <= COUNT;
            cycles  <= CW'(1);
            periods <= '0;
          end else if (tank_low) state <= COUNT;
          else cycles <= cycles + 1'b1;

        COUNT:
          if (finish) begin
            state   <= IDLE;
            osc_run <= 1'b0;
          end else if (measured) begin
            trial     <= (first ? 7'd0 : (tank_low ? trial & ~(7'd1 << bit_index) : trial)) |
                         (first ? 7'd64 : 7'd1 << (bit_index - 1'b1));
            bit_index <= first ? 3'd6 : bit_index - 1'b1;
            first     <= 1'b0;
            cycles    <= CW'(SETTLE);
            periods   <= '0;
            state     <= WAIT;
          end else begin
            cycles <= cycles + 1'b1;
            if (if_edge) periods <= periods + 1'b1;
          end

        default: state <= IDLE;
      endcase
    end

  // result registers: loaded only at the end of a calibration
  logic [6:0] result;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      result <= 7'd64;
      done   <= 1'b0;
      status <= 1'b0;
    end else if (start) done <= 1'b0;
    else if (finish) begin
      result <= final_code;
      done   <= 1'b1;
      status <= final_code == 7'd0 || final_code == 7'd127;
    end

  assign busy = state != IDLE;

  // the oscillator and the trial code's select are gated by the aborts themselves
  assign osc_en = osc_run & ~abort;
  assign code = (osc_run && !abort) ? trial : (auto ? result : pins);

endmodule
