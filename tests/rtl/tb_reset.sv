`timescale 1ns / 1ps

// Reset test of hosramp_ctrl. Each scenario has a logic of its own that starts with every register
// unknown, holds reset with the clock running and the inputs in one state, releases it and converts a
// row. Every output bit that is unknown on a falling clock edge from reset to the end is counted.
module tb_reset;

  localparam int SIGNAL_CODES = 1024;
  localparam int ROW_CYCLES = 676 + SIGNAL_CODES;
  localparam int SCENARIOS = 5;
  localparam int OUTPUT_BITS = 18;
  localparam int RESET_FLIP = 60;
  localparam int SIGNAL_FLIP = 160;

  logic clk = 1'b0;
  always #5 clk = !clk;

  bit [SCENARIOS-1:0] done = '0;

  initial
    if ($bits({scenario[0].az, scenario[0].azb, scenario[0].ramp_rst, scenario[0].ramp_en, scenario[0].rng,
               scenario[0].tx_win, scenario[0].code, scenario[0].valid}) != OUTPUT_BITS)
      $fatal(1, "OUTPUT_BITS does not match the logic's outputs");

  function automatic string scenario_name(input int index);
    case (index)
      0: return "inputs_low";
      1: return "inputs_high";
      2: return "inputs_unknown";
      3: return "inputs_toggling";
      4: return "reset_between_edges";
      default: return "none";
    endcase
  endfunction

  function automatic string bit_name(input int index);
    if (index == 17) return "az";
    if (index == 16) return "azb";
    if (index == 15) return "ramp_rst";
    if (index == 14) return "ramp_en";
    if (index == 13) return "rng";
    if (index == 12) return "tx_win";
    if (index == 0) return "valid";
    return $sformatf("code[%0d]", index - 1);
  endfunction

  for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
    logic rst_n, start, range_sel, cmp;
    logic az, azb, ramp_rst, ramp_en, rng, tx_win, valid;
    logic signed [10:0] code;
    logic [OUTPUT_BITS-1:0] outputs;

    hosramp_ctrl #(
        .SIGNAL_CODES(SIGNAL_CODES)
    ) dut (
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

    assign outputs = {az, azb, ramp_rst, ramp_en, rng, tx_win, code, valid};

    // unknown output bits, kept once seen
    logic [OUTPUT_BITS-1:0] unknown = '0;
    bit watching = 1'b0;

    always @(negedge clk) begin
      if (watching)
        for (int b = 0; b < OUTPUT_BITS; b++)
          if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown[b] = 1'b1;
    end

    // comparator: flips RESET_FLIP and SIGNAL_FLIP cycles after its ramp starts
    bit driving = 1'b0;
    bit transferred = 1'b0;
    int since_ramp = 0;

    always @(negedge clk) begin
      if (driving) begin
        if (az) transferred = 1'b0;
        if (tx_win) transferred = 1'b1;
        since_ramp = ramp_en && !az ? since_ramp + 1 : 0;
        cmp = since_ramp > (transferred ? SIGNAL_FLIP : RESET_FLIP);
      end
    end

    int got;
    bit converted;
    string text;

    initial begin
      rst_n = 1'bx;
      start = 1'bx;
      range_sel = 1'bx;
      cmp = 1'bx;
      got = 0;
      converted = 1'b0;
      repeat (3) @(negedge clk);

      // inputs while reset is held
      case (s)
        0: {start, range_sel, cmp} = 3'b000;
        1: {start, range_sel, cmp} = 3'b111;
        3: {start, range_sel, cmp} = 3'b010;
        default: ;
      endcase
      #1 rst_n = 1'b0;
      if (s == 4) begin
        // asserted and released between two clock edges
        #2 watching = 1'b1;
        #1 rst_n = 1'b1;
        @(negedge clk);
      end else begin
        @(negedge clk) watching = 1'b1;
        repeat (8) begin
          if (s == 3) {start, range_sel, cmp} = ~{start, range_sel, cmp};
          @(negedge clk);
        end
        rst_n = 1'b1;
      end

      // idle after release: start held high converts at once, unknown inputs stay unknown
      if (s != 1) start = 1'b0;
      if (s != 1 && s != 2) begin
        range_sel = 1'b0;
        cmp = 1'b0;
      end
      repeat (20) @(negedge clk);

      // one row with both flips counted
      range_sel = 1'b1;
      cmp = 1'b0;
      driving = 1'b1;
      start = 1'b1;
      repeat (3) @(negedge clk);
      start = 1'b0;
      fork
        begin
          wait (valid === 1'b1);
          @(negedge clk);
          got = code;
          converted = 1'b1;
        end
        repeat (2 * ROW_CYCLES) @(negedge clk);
      join_any
      disable fork;
      repeat (10) @(negedge clk);
      watching = 1'b0;

      text = "";
      for (int b = OUTPUT_BITS - 1; b >= 0; b--) if (unknown[b]) text = {text, " ", bit_name(b)};
      $display("RESET %s unknown=%0d%s", scenario_name(s), $countones(unknown), text);
      $display("RESULT reset_%s %s converted=%0d expected=%0d got=%0d rng=%b", scenario_name(s),
               converted && got == SIGNAL_FLIP - RESET_FLIP && rng === 1'b1 ? "pass" : "fail",
               converted, SIGNAL_FLIP - RESET_FLIP, got, rng);
      done[s] = 1'b1;
    end
  end

  initial begin
    wait (&done);
    $display("DONE");
    $finish;
  end

  // guard against a hung scenario
  initial begin
    #(ROW_CYCLES * 10 * 4);
    $display("TIMEOUT at %0t ns", $time);
    $finish;
  end

endmodule
