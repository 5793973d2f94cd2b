`timescale 1ns / 1ps

// Shared ramp as the columns see it: an integrator (ramp_gen on its capacitor), a first-order lag
// (ramp_buf into the 256-column line), and the measured INL of each range against code. The
// integrator charges at the range's slope while ramp_en is high, holds when it falls (plus the
// measured hold step), and ramp_rst empties it. Code 0 of the INL table is the first counted code,
// LEAD_CODES after the ramp_en edge.
module hosramp_ramp (
    input  logic ramp_rst,
    input  logic ramp_en,
    input  logic rng,
    output real  v_ramp
);
  import hosramp_params::param;

  localparam real CODE_PERIOD = 10e-9;
  localparam int LEAD_CODES = 40;
  localparam int MAX_POINTS = 1025;

  real time_step, ramp_start, slope_full, slope_half;
  real lag_full, lag_half, hold_full, hold_half;
  int inl_step, inl_points;
  real inl_full[MAX_POINTS], inl_half[MAX_POINTS];

  initial begin
    time_step = param("time_step");
    ramp_start = param("ramp_start");
    slope_full = param("ramp_slope_full");
    slope_half = param("ramp_slope_half");
    lag_full = param("ramp_lag_full");
    lag_half = param("ramp_lag_half");
    hold_full = param("ramp_hold_step_full");
    hold_half = param("ramp_hold_step_half");
    inl_step = int'(param("ramp_inl_step"));
    inl_points = int'(param("ramp_inl_points"));
    if (time_step <= 0 || time_step > 2.5e-9) $fatal(1, "model: time_step %g s out of range", time_step);
    if (slope_full <= 0 || slope_half <= 0 || lag_full <= 0 || lag_half <= 0)
      $fatal(1, "model: ramp slopes and lags must be positive");
    if (inl_step < 1 || inl_points < 2 || inl_points > MAX_POINTS)
      $fatal(1, "model: INL table of %0d points every %0d codes", inl_points, inl_step);
    for (int i = 0; i < inl_points; i++) begin
      inl_full[i] = param($sformatf("ramp_inl_full_%0d", i * inl_step));
      inl_half[i] = param($sformatf("ramp_inl_half_%0d", i * inl_step));
    end
  end

  // INL at a code, linear between table points, held at the table's ends
  function automatic real inl(input logic full, input real code);
    real position, fraction;
    int index;
    position = code / inl_step;
    if (position <= 0) return full ? inl_full[0] : inl_half[0];
    if (position >= inl_points - 1) return full ? inl_full[inl_points-1] : inl_half[inl_points-1];
    index = int'($floor(position));
    fraction = position - index;
    if (full) return inl_full[index] + fraction * (inl_full[index+1] - inl_full[index]);
    return inl_half[index] + fraction * (inl_half[index+1] - inl_half[index]);
  endfunction

  real charge, line, slope, code, fade, lag, decay_full, decay_half;
  logic full, enabled;

  initial begin
    charge = 0.0;
    line = 0.0;
    full = 1'b0;
    enabled = 1'b0;
    v_ramp = 0.0;
    #0;
    v_ramp = ramp_start;
    decay_full = $exp(-time_step / lag_full);
    decay_half = $exp(-time_step / lag_half);

    // half a step off the clock grid, so a control edge is never sampled in its own time slot
    #(time_step * 0.5e9);

    forever begin
      #(time_step * 1e9);

      // integrator on the ramp capacitor
      slope = 0.0;
      if (ramp_rst) charge = 0.0;
      else if (ramp_en) begin
        if (!enabled) full = rng;
        slope = full ? slope_full : slope_half;
      end else if (enabled) charge += full ? hold_full : hold_half;
      enabled = ramp_en && !ramp_rst;

      // buffer lag, exact for a ramp input over one step
      lag = full ? lag_full : lag_half;
      line = charge + slope * time_step - slope * lag + (line - charge + slope * lag) * (full ? decay_full : decay_half);
      charge += slope * time_step;

      // INL faded in over the lead, so a reset ramp line sits at ramp_start
      code = charge / ((full ? slope_full : slope_half) * CODE_PERIOD) - LEAD_CODES;
      fade = (code + LEAD_CODES) / LEAD_CODES;
      if (fade > 1.0) fade = 1.0;
      if (fade < 0.0) fade = 0.0;
      v_ramp = ramp_start + line + fade * inl(full, code);
    end
  end

endmodule
