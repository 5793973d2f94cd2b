`timescale 1ns / 1ps

// d_cosim top: one input and one output vector, since the bridge maps nodes to vector bits.
// ngspice lists each vector's nodes from its most significant bit down, so the instance line
// reads [clk rst_n start range_sel cmp] [az azb ramp_rst ramp_en rng tx_win code10 .. code0 valid].
module hosramp_cosim #(
    parameter int SIGNAL_CODES = 1024
) (
    input  logic [ 4:0] pins_in,
    output logic [17:0] pins_out
);

  logic az, azb, ramp_rst, ramp_en, rng, tx_win, valid;
  logic signed [10:0] code;

  hosramp_ctrl #(
      .SIGNAL_CODES(SIGNAL_CODES)
  ) logic_core (
      .clk(pins_in[4]),
      .rst_n(pins_in[3]),
      .start(pins_in[2]),
      .range_sel(pins_in[1]),
      .cmp(pins_in[0]),
      .az(az),
      .azb(azb),
      .ramp_rst(ramp_rst),
      .ramp_en(ramp_en),
      .rng(rng),
      .tx_win(tx_win),
      .code(code),
      .valid(valid)
  );

  assign pins_out = {az, azb, ramp_rst, ramp_en, rng, tx_win, code, valid};

endmodule
