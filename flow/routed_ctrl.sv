`timescale 1ns / 1ps

// The routed netlist under the RTL's name and parameter, for the RTL testbench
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

  hosramp_ctrl_routed routed (.*);

  initial if (SIGNAL_CODES != 1024) $fatal(1, "the routed logic has the 1024-code window");
endmodule
