// Staircase and fine ramp of the sensor's ramp generator, aligned to each hold of one column.
`timescale 1ns/1ps

module ramp_source #(
  parameter real CLOCK_NS = 10.0,
  parameter real UPDATE_NS = 4.0   // on the fine ramp; the model interpolates between updates
) (
  input  logic az,
  output real  rampc,
  output real  rampf
);

  localparam real BOTTOM = 0.2;
  localparam real VREF = 0.5;
  localparam real STEP = 0.0375;
  localparam real EDGE_NS = 1.0;

  real hold_ns = -1.0e9;

  // STAIRCASE
  // Step k rises over 1 ns from H + (2k - 1.5) clocks; the staircase returns at H + 33 clocks.
  function automatic real staircase(input real t);
    real r, k, rising;
    r = (t - hold_ns) / CLOCK_NS;
    if (r < 0.5 || r >= 33.0 + EDGE_NS / CLOCK_NS)
      return BOTTOM;
    if (r >= 33.0)
      return BOTTOM + 16.0 * STEP * (1.0 - (r - 33.0) * CLOCK_NS / EDGE_NS);
    k = $floor((r + 1.5) / 2.0);
    if (k > 16.0)
      k = 16.0;
    rising = (r - (2.0 * k - 1.5)) * CLOCK_NS / EDGE_NS;
    if (k >= 1.0 && rising < 1.0)
      return BOTTOM + (k - 1.0 + rising) * STEP;
    return BOTTOM + k * STEP;
  endfunction

  // FINE RAMP
  // One coarse step down in 32 clocks from H + 32.5, back to VREF over 1 ns at H + 70.
  function automatic real fine(input real t);
    real r;
    r = (t - hold_ns) / CLOCK_NS;
    if (r < 32.5 || r >= 70.0 + EDGE_NS / CLOCK_NS)
      return VREF;
    if (r < 64.5)
      return VREF - STEP * (r - 32.5) / 32.0;
    if (r < 70.0)
      return VREF - STEP;
    return VREF - STEP * (1.0 - (r - 70.0) * CLOCK_NS / EDGE_NS);
  endfunction

  // UPDATES
  real late[4] = '{32.5, 33.0, 64.5, 70.0};  // corners after the staircase, in clocks
  // At every corner of the waveforms and every UPDATE_NS on the fine ramp, so that straight lines
  // between updates are exact.
  function automatic real next_update(input real t);
    real r, corner, ends;
    r = (t - hold_ns) / CLOCK_NS;
    ends = EDGE_NS / CLOCK_NS;
    if (r < -1.0e6)
      return 1.0e6;
    if (r >= 32.5 && r < 64.5)
      return r + UPDATE_NS / CLOCK_NS < 64.5 ? UPDATE_NS : (64.5 - r) * CLOCK_NS;
    for (int k = 1; k <= 16; k++) begin
      corner = 2.0 * k - 1.5;
      if (r < corner)
        return (corner - r) * CLOCK_NS;
      if (r < corner + ends)
        return (corner + ends - r) * CLOCK_NS;
    end
    foreach (late[i]) begin
      if (r < late[i])
        return (late[i] - r) * CLOCK_NS;
      if (r < late[i] + ends && late[i] != 32.5)
        return (late[i] + ends - r) * CLOCK_NS;
    end
    return 1.0e6;
  endfunction


  initial begin
    rampc = BOTTOM;
    rampf = VREF;
  end

  always begin : pause
    #(next_update($realtime));
    rampc = staircase($realtime);
    rampf = fine($realtime);
  end

  // A hold restarts the pause from the new hold time. Icarus never frees the threads of a fork
  // ended by join_any and disable (about 2.7 kB each, a hundred a conversion), so the pause is a
  // plain delay that the hold disables.
  always @(negedge az) begin
    hold_ns = $realtime;
    disable pause;
    rampc = staircase($realtime);
    rampf = fine($realtime);
  end

endmodule
