`timescale 1ns / 1ps

// Row sequencer. A cycle counter runs through one row of 676 + SIGNAL_CODES clocks, and every
// output is a registered decode of the counter's next value, so the analog side sees clean edges
// aligned to the clock. A row begins when the synchronised start is high while the sequencer is
// idle or in the row's last cycle, so a start held high converts rows back to back and a start
// pulse during a row is ignored. Idle and reset park the column (az and ramp_rst high).
module hosramp_seq #(
    parameter int SIGNAL_CODES = 1024
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,      // synchronised
    input  logic range_sel,  // synchronised
    output logic az,
    output logic azb,
    output logic ramp_rst,
    output logic ramp_en,
    output logic rng,
    output logic tx_win,
    output logic valid,
    output logic clear,      // counter cleared for a new row
    output logic window,     // counted code
    output logic down,       // reset window counts down
    output logic last        // last code of a window
);

  // row timing in cycles from the row's start
  // The park holds the integrator in reset for 40 cycles. The pixel lines return to their reset
  // level at the row's start and kick the ramp line, and while the buffer carries that kick its
  // gate charge differs from its settled value. Released earlier, vrc keeps that charge.
  localparam int PRE_START = 40;
  localparam int AZ_START = 100;
  localparam int RELEASE_START = 200;
  localparam int RETURN_START = 210;
  localparam int RESET_RAMP_START = 250;
  localparam int RESET_WINDOW_START = 290;
  localparam int TRANSFER_START = 418;
  localparam int TX_START = 428;
  localparam int SIGNAL_RAMP_START = 628;
  localparam int SIGNAL_WINDOW_START = 668;
  localparam int RESULT_START = SIGNAL_WINDOW_START + SIGNAL_CODES;
  localparam int ROW_LENGTH = RESULT_START + 8;
  localparam int WIDTH = $clog2(ROW_LENGTH);

  localparam logic [WIDTH-1:0] LAST_CYCLE = WIDTH'(ROW_LENGTH - 1);

  logic [WIDTH-1:0] cycle, cycle_next;
  logic busy, busy_next, begin_row;

  // next cycle
  always_comb begin
    begin_row = start && (!busy || cycle == LAST_CYCLE);
    busy_next = busy;
    cycle_next = cycle;
    if (begin_row) begin
      busy_next = 1'b1;
      cycle_next = '0;
    end else if (busy) begin
      if (cycle == LAST_CYCLE) busy_next = 1'b0;
      else cycle_next = cycle + 1'b1;
    end
  end

  // decode of the next cycle, registered below
  logic az_d, ramp_rst_d, ramp_en_d, tx_win_d, valid_d, window_d, down_d, last_d;
  int c;

  always_comb begin
    c = int'(cycle_next);
    if (!busy_next) begin
      az_d = 1'b1;
      ramp_rst_d = 1'b1;
      ramp_en_d = 1'b0;
      tx_win_d = 1'b0;
      valid_d = 1'b0;
      window_d = 1'b0;
      down_d = 1'b0;
      last_d = 1'b0;
    end else begin
      az_d = c < RELEASE_START;
      // ramp_rst is held through the whole transfer, so both counted ramps start from the
      // same release of the reset switch, on the edge that raises ramp_en
      ramp_rst_d = c < PRE_START
          || (c >= RETURN_START && c < RESET_RAMP_START)
          || (c >= TRANSFER_START && c < SIGNAL_RAMP_START)
          || c >= RESULT_START;
      ramp_en_d = (c >= PRE_START && c < AZ_START)
          || (c >= RESET_RAMP_START && c < TRANSFER_START)
          || (c >= SIGNAL_RAMP_START && c < RESULT_START);
      tx_win_d = c >= TX_START && c < SIGNAL_RAMP_START;
      // code is loaded on the edge that raises valid and holds until the next row's result
      valid_d = c >= RESULT_START;
      window_d = (c >= RESET_WINDOW_START && c < TRANSFER_START)
          || (c >= SIGNAL_WINDOW_START && c < RESULT_START);
      down_d = c < TRANSFER_START;
      last_d = c == TRANSFER_START - 1 || c == RESULT_START - 1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      cycle <= '0;
      az <= 1'b1;
      azb <= 1'b0;
      ramp_rst <= 1'b1;
      ramp_en <= 1'b0;
      rng <= 1'b0;
      tx_win <= 1'b0;
      valid <= 1'b0;
      clear <= 1'b0;
      window <= 1'b0;
      down <= 1'b0;
      last <= 1'b0;
    end else begin
      busy <= busy_next;
      cycle <= cycle_next;
      az <= az_d;
      azb <= !az_d;
      ramp_rst <= ramp_rst_d;
      ramp_en <= ramp_en_d;
      tx_win <= tx_win_d;
      valid <= valid_d;
      window <= window_d;
      down <= down_d;
      last <= last_d;
      clear <= begin_row;
      // range taken once a row so the ramp current never changes mid-row
      if (begin_row) rng <= range_sel;
    end
  end

endmodule
