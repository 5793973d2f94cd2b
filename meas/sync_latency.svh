// Codes from a cmp flip to the code that counts it: two synchroniser flops on cmp
// (the edge flop compares the second with its last value and adds no delay).
// Included by the logic's testbench and read by meas/code.py, which accepts this line only in this form.
localparam int SYNC_LATENCY = 2;
