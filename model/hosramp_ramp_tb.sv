`timescale 1ns / 1ps

// The model's ramp alone, run on from a reset for LEAD_CODES plus +codes=N codes in the range given
// by +full=0|1; prints "code K v_ramp V" at every counted code.
module hosramp_ramp_tb;

  localparam int LEAD_CODES = 40;

  logic ramp_rst = 1'b1, ramp_en = 1'b0, rng = 1'b0;
  real v_ramp;
  int codes, full;

  hosramp_ramp ramp (
      .ramp_rst(ramp_rst),
      .ramp_en(ramp_en),
      .rng(rng),
      .v_ramp(v_ramp)
  );

  initial begin
    if (!$value$plusargs("codes=%d", codes) || codes < 2) $fatal(1, "ramp: give +codes=N, at least 2");
    if (!$value$plusargs("full=%d", full) || (full != 0 && full != 1)) $fatal(1, "ramp: give +full=0 or 1");
    rng = full[0];
    #1000;
    ramp_rst = 1'b0;
    ramp_en = 1'b1;
    #(LEAD_CODES * 10);
    for (int k = 0; k < codes; k++) begin
      $display("code %0d v_ramp %.9f", k, v_ramp);
      #10;
    end
    $finish;
  end

endmodule
