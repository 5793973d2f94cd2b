`timescale 1ns / 1ps

// Column conversion logic: input synchronisers, row sequencer and CDS counter
module hosramp_ctrl #(
    parameter int SIGNAL_CODES = 1024
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               range_sel,
    input  logic               cmp,
    output logic               az,
    output logic               azb,
    output logic               ramp_rst,
    output logic               ramp_en,
    output logic               rng,
    output logic               tx_win,
    output logic signed [10:0] code,
    output logic               valid
);

  // two-flop synchronisers, and one more flop on cmp for its edge
  logic [1:0] start_sync, range_sync, cmp_sync;
  logic cmp_prev;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      range_sync <= '0;
      cmp_sync <= '0;
      cmp_prev <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      range_sync <= {range_sync[0], range_sel};
      cmp_sync <= {cmp_sync[0], cmp};
      cmp_prev <= cmp_sync[1];
    end
  end

  logic clear, window, down, last;

  hosramp_seq #(
      .SIGNAL_CODES(SIGNAL_CODES)
  ) sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .start(start_sync[1]),
      .range_sel(range_sync[1]),
      .az(az),
      .azb(azb),
      .ramp_rst(ramp_rst),
      .ramp_en(ramp_en),
      .rng(rng),
      .tx_win(tx_win),
      .valid(valid),
      .clear(clear),
      .window(window),
      .down(down),
      .last(last)
  );

  hosramp_counter counter (
      .clk(clk),
      .rst_n(rst_n),
      .clear(clear),
      .window(window),
      .down(down),
      .last(last),
      .rise(cmp_sync[1] && !cmp_prev),
      .level(cmp_sync[1]),
      .code(code)
  );

endmodule
