`timescale 1ns / 1ps

// Column CDS counter, 11 bits signed. It counts down through the reset window and up through the
// signal window, each code up to and including the one in which the first rising edge of the
// synchronised cmp is seen. A window that closes with no edge counts nothing when cmp is still high
// (the crossing came before the window) and forces the row to 1023 when cmp is low (no crossing).
module hosramp_counter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               window,
    input  logic               down,
    input  logic               last,
    input  logic               rise,
    input  logic               level,
    output logic signed [10:0] code
);

  localparam logic signed [10:0] CODE_MAX = 11'sd1023;

  logic signed [10:0] count, count_next, base;
  logic stopped, white, white_next, edge_seen, empty;

  always_comb begin
    count_next = count;
    if (window && !stopped) begin
      if (down) count_next = count - 11'sd1;
      else if (count != CODE_MAX) count_next = count + 11'sd1;
    end

    // window closing with no edge
    edge_seen = stopped || rise;
    empty = window && last && !edge_seen;
    if (empty && level) count_next = base;
    white_next = white || (empty && !level);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      base <= '0;
      stopped <= 1'b0;
      white <= 1'b0;
      code <= '0;
    end else if (clear) begin
      count <= '0;
      base <= '0;
      stopped <= 1'b0;
      white <= 1'b0;
    end else begin
      count <= count_next;
      stopped <= window && !last && edge_seen;
      white <= white_next;

      // base is the count at the window's opening, restored by an empty window with cmp high
      if (!window) base <= count;

      if (window && last && !down) code <= white_next ? CODE_MAX : count_next;
    end
  end

endmodule
