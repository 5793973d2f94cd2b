`timescale 1ns / 1ps

// Column comparator with its charge-summed input. Auto-zero holds INP at inp_az and stores the pixel
// and ramp levels; after release INP moves by the release pedestal plus gain_pix and gain_ramp times
// the moves of the pixel line and the ramp since then (C1, C2 and the parasitics of INP). cmp follows
// INP across cmp_trip above the auto-zero level, late by a delay that falls with the slope at INP.
module hosramp_comparator (
    input  logic az,
    input  real  v_pix,
    input  real  v_ramp,
    output real  v_inp,
    output logic cmp
);
  import hosramp_params::param;

  localparam real MIN_SLOPE = 1e3;

  real inp_az, pedestal, gain_pix, gain_ramp, trip, delay_ref, delay_slope, delay_power;

  initial begin
    inp_az = param("inp_az");
    pedestal = param("inp_pedestal");
    gain_pix = param("gain_pix");
    gain_ramp = param("gain_ramp");
    trip = param("cmp_trip");
    delay_ref = param("cmp_delay");
    delay_slope = param("cmp_delay_slope");
    delay_power = param("cmp_delay_power");
    if (gain_pix <= 0 || gain_ramp <= 0 || gain_pix > 1 || gain_ramp > 1)
      $fatal(1, "model: gains %g and %g must lie in (0, 1]", gain_pix, gain_ramp);
    if (delay_ref <= 0 || delay_slope <= 0) $fatal(1, "model: cmp_delay and cmp_delay_slope must be positive");
  end

  function automatic real delay(input real slope);
    if (slope < MIN_SLOPE) slope = MIN_SLOPE;
    return delay_ref * (slope / delay_slope) ** (-delay_power);
  endfunction

  // charge sum on INP
  real pix_az, ramp_az, above, time_now, fraction, slope, wait_time;
  real above_prev, time_prev, above_last, time_last;
  logic high;

  initial begin
    v_inp = 0.0;
    cmp = 1'b0;
    high = 1'b0;
    above_prev = 0.0;
    time_prev = -1.0;
    above_last = 0.0;
    time_last = 0.0;
  end

  always @(az or v_pix or v_ramp) begin
    time_now = $realtime * 1e-9;

    // the crossing is placed against the last value from an earlier time step
    if (time_now > time_last) begin
      above_prev = above_last;
      time_prev = time_last;
      time_last = time_now;
    end
    if (az) begin
      pix_az = v_pix;
      ramp_az = v_ramp;
      v_inp = inp_az;
      above = -trip;
      if (high) begin
        high = 1'b0;
        cmp <= 1'b0;
      end
    end else begin
      v_inp = inp_az + pedestal + gain_pix * (v_pix - pix_az) + gain_ramp * (v_ramp - ramp_az);
      above = v_inp - inp_az - trip;

      // crossing of the trip point, placed between the last two evaluations
      if ((above >= 0) != high && time_now > time_prev) begin
        fraction = above_prev == above ? 1.0 : above_prev / (above_prev - above);
        if (fraction < 0) fraction = 0.0;
        if (fraction > 1) fraction = 1.0;
        slope = (above - above_prev) / (time_now - time_prev);
        if (slope < 0) slope = -slope;
        wait_time = delay(slope) - (time_now - time_prev) * (1.0 - fraction);
        if (wait_time < 0) wait_time = 0.0;
        high = above >= 0;
        if (high) cmp <= #(wait_time * 1e9) 1'b1;
        else cmp <= #(wait_time * 1e9) 1'b0;
      end
    end
    above_last = above;
  end

endmodule
