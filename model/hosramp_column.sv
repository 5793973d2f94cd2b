`timescale 1ns / 1ps

// One column of hosramp with the shared ramp, as real numbers, around the product logic. The ramp
// and the comparator take their parameters from the file named by +model_params, and cmp drives
// hosramp_ctrl exactly as the level shifter does on silicon.
module hosramp_column #(
    parameter int SIGNAL_CODES = 1024
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic range_sel,
    input  real  v_pix,
    output logic az,
    output logic azb,
    output logic ramp_rst,
    output logic ramp_en,
    output logic rng,
    output logic tx_win,
    output logic valid,
    output logic signed [10:0] code,
    output real  v_ramp,
    output real  v_inp,
    output logic cmp
);

  hosramp_ctrl #(
      .SIGNAL_CODES(SIGNAL_CODES)
  ) logic_core (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .range_sel(range_sel),
      .cmp(cmp),
      .az(az),
      .azb(azb),
      .ramp_rst(ramp_rst),
      .ramp_en(ramp_en),
      .rng(rng),
      .tx_win(tx_win),
      .code(code),
      .valid(valid)
  );

  hosramp_ramp ramp (
      .ramp_rst(ramp_rst),
      .ramp_en(ramp_en),
      .rng(rng),
      .v_ramp(v_ramp)
  );

  hosramp_comparator comparator (
      .az(az),
      .v_pix(v_pix),
      .v_ramp(v_ramp),
      .v_inp(v_inp),
      .cmp(cmp)
  );

endmodule
