// Self-checking testbench of column_ctrl around a behavioural column.
`timescale 1ns/1ps

module ctrl_tb;

  localparam real T = 10.0;  // clock period, ns

  logic       clk, rst_n, pd, c1, c2;
  logic [8:0] code;
  logic       valid, trk, cnv, pin, az, lock, pd_a, fast;
  logic [7:0] ph;
  logic       mode12;
  logic [2:0] frac;

  column_ctrl dut (.*);

  // BEHAVIOURAL COLUMN
  // Levels are in LSB above 0.2 V. The staircase is aligned to the hold that the
  // DUT takes, and X1, X2 freeze when the DUT's lock rises, as the switches would.
  real x_next = 0.0;         // input for the next hold
  real x_held = 0.0;         // input sampled at the hold
  real t_hold = -1.0e9;
  real t_lock = -1.0e9;
  real delay = 10.0;         // comparator delay, ns
  real tau = 0.0;            // comparator time constant, ns (0: none)
  real offset1 = 0.0;        // input-referred offsets, LSB
  real offset2 = 0.0;
  real y1 = 0.0, y2 = 0.0, t_y = 0.0;

  always @(negedge az) begin
    t_hold = $realtime;
    x_held = x_next;
  end

  always @(posedge lock)
    t_lock = $realtime;

  function automatic real coarse_level(input real t);
    real r, k;
    r = (t - t_hold) / T;
    k = $floor((r + 1.5) / 2.0);
    if (k > 16.0)
      k = 16.0;
    return 32.0 * k;
  endfunction

  function automatic real fine_level(input real t);
    real r;
    r = (t - t_hold) / T;
    if (r < 32.5)
      return 0.0;
    if (r < 64.5)
      return -(r - 32.5);
    return -32.0;
  endfunction

  // Comparator input X - VIN plus offset, zero outside the conversion (auto-zero)
  function automatic real overdrive(input real t, input bit second);
    real r, level;
    r = (t - t_hold) / T;
    if (r < 0.5 || r >= 65.0)
      return 0.0;
    if (t_lock > t_hold && t >= t_lock)
      level = coarse_level(t_lock) + fine_level(t) - (second ? 16.0 : 0.0);
    else
      level = coarse_level(t);
    return level - x_held + (second ? offset2 : offset1);
  endfunction

  task automatic integrate(input real target);
    real h, tm, a, r;
    while (t_y < target - 1.0e-6) begin
      h = target - t_y;
      if (h > 0.25)
        h = 0.25;
      tm = t_y + h / 2.0;
      r = (tm - t_hold) / T;
      if (r < 0.5 || r >= 65.0) begin
        y1 = 0.0;
        y2 = 0.0;
      end else begin
        a = 1.0 - $exp(-h / tau);
        y1 = y1 + (overdrive(tm, 0) - y1) * a;
        y2 = y2 + (overdrive(tm, 1) - y2) * a;
      end
      t_y = t_y + h;
    end
  endtask

  // Drive c1, c2 half a nanosecond ahead of each clock edge with the comparator
  // state at that edge, so the flops see exactly the value at the sampling instant.
  initial begin
    #4.5;
    forever begin
      if (tau > 0.0) begin
        integrate($realtime + 0.5 - delay);
        c1 = y1 > 0.0;
        c2 = y2 > 0.0;
      end else begin
        c1 = overdrive($realtime + 0.5 - delay, 0) > 0.0;
        c2 = overdrive($realtime + 0.5 - delay, 1) > 0.0;
      end
      #5;
    end
  end

  `include "column_timeline.svh"

  // HOOKS OF THE SHARED CHECKER
  task automatic reset_bench();
    t_hold = -1.0e9;
    t_lock = -1.0e9;
    y1 = 0.0;
    y2 = 0.0;
    t_y = $realtime;
  endtask

  task automatic nominal_column();
    comparator(10.0, 0.0, 0.0, 0.0);
  endtask

  task automatic expect_conversion(input logic [8:0] d, input real x);
    expect_code(d, x, 0.0, 0);
  endtask

  function automatic logic coarse_c1();
    return c1;
  endfunction

  // SEQUENCES
  task automatic comparator(input real delay_ns, input real tau_ns, input real o1, input real o2);
    delay = delay_ns;
    tau = tau_ns;
    offset1 = o1;
    offset2 = o2;
  endtask

  // Back-to-back conversions from reset with PD low
  task automatic sweep(input real first, input real last, input real increment,
                       input real shift, input int tol);
    real released, h, x;
    logic [8:0] d;
    reset_column(0, released);
    h = released + 30.0 * T;
    x = first;
    while (x <= last + 1.0e-9) begin
      x_next = x;
      follow(h, released, 1.0e9, d);
      expect_code(d, x, shift, tol);
      h = h + 95.0 * T;
      x = x + increment;
    end
  endtask

  // Every code from first up to 511.75 in the given increment
  task automatic run_sweep(input real delay_ns, input real tau_ns, input real o1, input real o2,
                           input real first, input real increment, input real shift, input int tol);
    comparator(delay_ns, tau_ns, o1, o2);
    sweep(first, 511.75, increment, shift, tol);
  endtask

  // CASES
  task automatic run_continuous();
    real inputs[] = '{20.5, 490.5, 150.5, 380.5, 256.5};
    nominal_column();
    back_to_back(inputs);
  endtask

  task automatic run_r1(input real delay_ns, input real tau_ns, input bit forced);
    real released, h, x;
    logic [8:0] d;
    comparator(delay_ns, tau_ns, 0.0, 0.0);
    reset_column(0, released);
    h = released + 30.0 * T;
    for (int i = 0; i < 120; i++) begin
      x = 500.0 + 0.1 * i;
      x_next = x;
      follow(h, released, 1.0e9, d);
      expect_code(d, x, 0.0, 1);
      if (forced)
        check(lock_at == 32.0 && lock_c1 === 1'b0,
              $sformatf("x = %0.3f lock at H+%0.1f with c1 %b, expected a forced lock with c1 low",
                        x, lock_at, lock_c1));
      h = h + 95.0 * T;
    end
  endtask

  task automatic run_range();
    real models[3][2] = '{'{10.0, 0.0}, '{0.0, 0.0}, '{0.0, 10.0}};
    real inputs[] = '{529.0, -15.0};
    foreach (models[m]) begin
      comparator(models[m][0], models[m][1], 0.0, 0.0);
      back_to_back(inputs);
    end
  endtask

  // PD rises after pin has opened but before the hold; no hold was taken, so the
  // last code stays valid.
  task automatic run_pd_decision();
    real released, h;
    logic [8:0] d, first;
    comparator(10.0, 0.0, 0.0, 0.0);
    reset_column(0, released);
    h = released + 30.0 * T;
    x_next = 100.5;
    follow(h, released, 1.0e9, first);
    expect_code(first, 100.5, 0.0, 0);
    h = h + 95.0 * T;
    x_next = 400.5;
    follow(h, released, -1.5, d);
    wait_until(h - 1.7 * T);
    pd = 1'b1;
    #0.1 expect_outputs("PD before hold", 1, 1, 1, 0, 1, 1, first, 3'd0, 1, 1);
    idle($realtime + 4.0 * T, 1, 1);
    @(negedge clk);
    pd = 1'b0;
    released = $realtime;
    follow(released + 10.0 * T, released, 1.0e9, d);
    expect_code(d, 400.5, 0.0, 0);
  endtask

  // MAIN
  real   gated_inputs[] = '{37.4, 63.75, 125.9, 160.25, 289.3, 319.75, 448.25, 472.6, 7.625, 496.125};
  string selected;
  string all_cases[$] = '{"gated", "continuous", "sweep_10ns", "sweep_zero", "sweep_12ns",
                          "sweep_band", "offset", "mismatch", "r1_late", "r1_band", "range",
                          "pd_h5", "pd_h40", "pd_decision", "pd_glitch", "rst_conv"};
  string to_run[$];

  task automatic run_case(input string name);
    case_name = name;
    if (name == "reset")
      ;  // the reset test runs ahead of every case
    else if (name == "gated")
      run_gated(gated_inputs);
    else if (name == "continuous")
      run_continuous();
    else if (name == "sweep_10ns")
      run_sweep(10.0, 0.0, 0.0, 0.0, 0.0, 0.25, 0.0, 0);
    else if (name == "sweep_zero")
      run_sweep(0.0, 0.0, 0.0, 0.0, 0.0, 0.25, 1.0, 0);
    else if (name == "sweep_zero_exact")
      run_sweep(0.0, 0.0, 0.0, 0.0, 0.0, 0.25, 0.0, 0);
    else if (name == "sweep_12ns")
      run_sweep(12.0, 0.0, 0.0, 0.0, 0.0, 0.25, 0.0, 1);
    else if (name == "sweep_band")
      run_sweep(0.0, 10.0, 0.0, 0.0, 0.5, 1.0, 0.0, 1);
    else if (name == "offset")
      run_sweep(10.0, 0.0, 2.5, 2.5, 0.25, 1.0, -2.5, 0);
    else if (name == "mismatch")
      run_sweep(10.0, 0.0, 0.0, 0.6, 0.3, 1.0, 0.0, 1);
    else if (name == "r1_late")
      run_r1(18.0, 0.0, 1);
    else if (name == "r1_band")
      run_r1(0.0, 10.0, 0);
    else if (name == "range")
      run_range();
    else if (name == "pd_h5")
      run_pd_abort(5.2, 36.0);
    else if (name == "pd_h40")
      run_pd_abort(40.7, 71.0);
    else if (name == "pd_decision")
      run_pd_decision();
    else if (name == "pd_glitch")
      run_pd_glitch();
    else if (name == "rst_conv")
      run_rst_conv();
    else begin
      failures++;
      $display("FAIL unknown case %s", name);
    end
  endtask

  initial begin
    rst_n = 1'bx;
    pd = 1'bx;
    c1 = 1'bx;
    c2 = 1'bx;
    ph = 'x;
    mode12 = 1'bx;
    #1 rst_n = 1'b0;
    #1 run_reset_unknowns();
    #1 pd = 1'b1;

    // 9-bit mode only, with the phases held low
    mode12 = 1'b0;
    ph = '0;

    if ($value$plusargs("case=%s", selected))
      to_run.push_back(selected);
    else
      to_run = all_cases;
    foreach (to_run[i])
      run_case(to_run[i]);

    report("ctrl_tb");
    $finish;
  end

endmodule
