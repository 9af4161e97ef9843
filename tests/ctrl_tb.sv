// Self-checking testbench of column_ctrl around a behavioural column.
`timescale 1ns/1ps

module ctrl_tb;

  localparam real T = 10.0;  // clock period, ns

  logic       clk, rst_n, pd, c1, c2;
  logic [8:0] code;
  logic       valid, trk, cnv, pin, az, lock, pd_a, fast;

  column_ctrl dut (.*);

  // BOOKKEEPING
  string case_name = "reset";
  int    checks = 0;
  int    failures = 0;
  int    conversions = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.1f ns %s: %s", $realtime, case_name, what);
    end
  endtask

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

  // CLOCK
  // Falling edges at multiples of 10 ns, so every hold time is a multiple of T.
  initial begin
    clk = 1'bx;
    #3 clk = 1'b1;
    #2;
    forever begin
      #5 clk = 1'b0;
      #5 clk = 1'b1;
    end
  end

  // EXPECTED OUTPUTS
  bit         exp_valid = 0;
  logic [8:0] exp_code = '0;
  real        lock_at;       // lock edge of the last conversion, clocks from the hold
  logic       lock_c1;       // c1 at that edge

  task automatic expect_outputs(input string where, input bit p, input bit a, input bit t,
                                input bit n, input bit l, input bit v, input logic [8:0] d,
                                input bit pa, input bit f);
    check(pin === p, $sformatf("%s pin %b, expected %b", where, pin, p));
    check(az === a, $sformatf("%s az %b, expected %b", where, az, a));
    check(trk === t, $sformatf("%s trk %b, expected %b", where, trk, t));
    check(cnv === n, $sformatf("%s cnv %b, expected %b", where, cnv, n));
    check(lock === l, $sformatf("%s lock %b, expected %b", where, lock, l));
    check(valid === v, $sformatf("%s valid %b, expected %b", where, valid, v));
    check(code === d, $sformatf("%s code %0d, expected %0d", where, code, d));
    check(pd_a === pa, $sformatf("%s pd_a %b, expected %b", where, pd_a, pa));
    check(fast === f, $sformatf("%s fast %b, expected %b", where, fast, f));
  endtask

  function automatic bit sampling_state();
    return pin === 1'b1 && az === 1'b1 && trk === 1'b1 && cnv === 1'b0;
  endfunction

  // Checks every output after each clock edge against the timeline of a conversion
  // held at h, until the code is loaded or the next edge would reach stop. PD or
  // RST_N was last released on the falling edge at wake.
  task automatic follow(input real h, input real wake, input real stop, output logic [8:0] d);
    real e, r;
    bit  locked, running;
    string where;
    locked = 0;
    running = 1;
    lock_at = -1.0;
    lock_c1 = 1'bx;
    d = code;
    while (running) begin
      @(clk);
      e = $realtime;
      #1;
      r = (e - h) / T;
      where = $sformatf("H%s%0.1f", r < 0 ? "" : "+", r);

      if (!locked && r >= 2.0 && r <= 32.0 && r == $floor(r) && $rtoi(r) % 2 == 0
          && (c1 === 1'b1 || r == 32.0)) begin
        locked = 1;
        lock_at = r;
        lock_c1 = c1;
      end

      expect_outputs(where,
                     !(r >= -3.0 && r < 65.0),
                     !(r >= 0.0 && r < 65.0),
                     !(r >= 0.5 && r < 65.0),
                     r >= 0.5 && r < 65.0,
                     e < wake + T || (locked && r >= lock_at && r < 65.0),
                     r < 0.0 ? exp_valid : r >= 66.0,
                     r < 66.0 ? exp_code : code,
                     e < wake + 0.5 * T,
                     e < wake + 3.5 * T);

      if (r >= 66.0) begin
        d = code;
        exp_valid = 1;
        exp_code = code;
        conversions++;
        running = 0;
      end else if (r + 0.5 >= stop) begin
        running = 0;
      end
    end
  endtask

  // Sampling state after each edge up to time finish
  task automatic idle(input real finish, input bit pa, input bit f);
    while ($realtime + T / 2.0 < finish) begin
      @(clk);
      #1;
      expect_outputs("idle", 1, 1, 1, 0, pa, exp_valid, exp_code, pa, f);
    end
  endtask

  task automatic expect_code(input logic [8:0] d, input real x, input real shift, input int tol);
    int ideal, error;
    ideal = $rtoi($floor(x + shift));
    if (ideal < 0)
      ideal = 0;
    if (ideal > 511)
      ideal = 511;
    error = $signed({1'b0, d}) - ideal;
    check(!$isunknown(d) && error <= tol && error >= -tol,
          $sformatf("x = %0.3f code %0d, expected %0d within %0d", x, d, ideal, tol));
  endtask

  // SEQUENCES
  // Reset with PD at the given level; RST_N is released on a falling edge, whose
  // time is returned.
  task automatic reset_column(input bit pd_level, output real released);
    @(posedge clk);
    #2 rst_n = 1'b0;
    pd = pd_level;
    t_hold = -1.0e9;
    t_lock = -1.0e9;
    y1 = 0.0;
    y2 = 0.0;
    t_y = $realtime;
    exp_valid = 0;
    exp_code = '0;
    repeat (3) @(posedge clk);
    #1 check(sampling_state() && lock === 1'b1 && valid === 1'b0 && code === 9'd0 && pd_a === 1'b1
             && fast === 1'b1, "state in reset");
    @(negedge clk);
    rst_n = 1'b1;
    released = $realtime;
  endtask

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

  // Power-gated conversions: PD falls on a falling edge, rises again just after VALID
  task automatic gated(input real x, input real shift, input int tol);
    real released, h;
    logic [8:0] d;
    @(negedge clk);
    x_next = x;
    pd = 1'b0;
    released = $realtime;
    h = released + 10.0 * T;
    follow(h, released, 1.0e9, d);
    expect_code(d, x, shift, tol);
    #0.5 pd = 1'b1;
    #0.1 expect_outputs("PD after VALID", 1, 1, 1, 0, 1, 1, d, 1, 1);
    idle($realtime + 20.0 * T, 1, 1);
  endtask

  task automatic wait_until(input real t);
    #(t - $realtime);
  endtask

  // CASES
  task automatic run_gated();
    real released;
    real inputs[10] = '{37.4, 63.75, 125.9, 160.25, 289.3, 319.75, 448.25, 472.6, 7.625, 496.125};
    comparator(10.0, 0.0, 0.0, 0.0);
    reset_column(1, released);
    idle(released + 30.0 * T, 1, 1);
    foreach (inputs[i])
      gated(inputs[i], 0.0, 0);
  endtask

  task automatic run_continuous();
    real released, h;
    logic [8:0] d;
    real inputs[5] = '{20.5, 490.5, 150.5, 380.5, 256.5};
    comparator(10.0, 0.0, 0.0, 0.0);
    reset_column(0, released);
    h = released + 30.0 * T;
    foreach (inputs[i]) begin
      x_next = inputs[i];
      follow(h, released, 1.0e9, d);
      expect_code(d, inputs[i], 0.0, 0);
      h = h + 95.0 * T;
    end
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
    real released, h;
    logic [8:0] d;
    real models[3][2] = '{'{10.0, 0.0}, '{0.0, 0.0}, '{0.0, 10.0}};
    real inputs[2] = '{529.0, -15.0};
    foreach (models[m]) begin
      comparator(models[m][0], models[m][1], 0.0, 0.0);
      reset_column(0, released);
      h = released + 30.0 * T;
      foreach (inputs[i]) begin
        x_next = inputs[i];
        follow(h, released, 1.0e9, d);
        expect_code(d, inputs[i], 0.0, 0);
        h = h + 95.0 * T;
      end
    end
  endtask

  // A conversion from reset with PD low, stopped just before the abort at h + at
  task automatic start_and_stop(input real x, input real at, output real h);
    real released;
    logic [8:0] d;
    comparator(10.0, 0.0, 0.0, 0.0);
    reset_column(0, released);
    h = released + 30.0 * T;
    x_next = x;
    follow(h, released, at, d);
    wait_until(h + at * T);
  endtask

  // PD pulse at h + at; the next hold is expected at h + next_hold
  task automatic run_pd_abort(input real at, input real next_hold);
    real h, released;
    logic [8:0] d;
    start_and_stop(200.5, at, h);
    pd = 1'b1;
    #0.1 expect_outputs("PD abort", 1, 1, 1, 0, 1, 0, 9'd0, 1, 1);
    idle($realtime + 4.0 * T, 1, 1);
    @(negedge clk);
    pd = 1'b0;
    released = $realtime;
    x_next = 300.5;
    follow(h + next_hold * T, released, 1.0e9, d);
    expect_code(d, 300.5, 0.0, 0);
  endtask

  task automatic run_rst_conv();
    real h, released;
    logic [8:0] d;
    start_and_stop(200.5, 20.3, h);
    rst_n = 1'b0;
    #0.1 expect_outputs("RST_N abort", 1, 1, 1, 0, 1, 0, 9'd0, 1, 1);
    idle($realtime + 5.0 * T, 1, 1);
    @(negedge clk);
    rst_n = 1'b1;
    released = $realtime;
    x_next = 300.5;
    follow(released + 30.0 * T, released, 1.0e9, d);
    expect_code(d, 300.5, 0.0, 0);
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
    #0.1 expect_outputs("PD before hold", 1, 1, 1, 0, 1, 1, first, 1, 1);
    idle($realtime + 4.0 * T, 1, 1);
    @(negedge clk);
    pd = 1'b0;
    released = $realtime;
    follow(released + 10.0 * T, released, 1.0e9, d);
    expect_code(d, 400.5, 0.0, 0);
  endtask

  // A 2 ns PD pulse during the wake restarts the 10-clock count
  task automatic run_pd_glitch();
    real released, h;
    logic [8:0] d;
    comparator(10.0, 0.0, 0.0, 0.0);
    reset_column(1, released);
    idle(released + 30.0 * T, 1, 1);
    @(negedge clk);
    x_next = 250.5;
    pd = 1'b0;
    released = $realtime;
    h = released + 10.0 * T;
    follow(h, released, -7.0, d);
    wait_until(h - 7.3 * T);
    pd = 1'b1;
    #0.1 check(pd_a === 1'b1 && fast === 1'b1 && lock === 1'b1 && sampling_state(), "PD pulse during the wake");
    #1.9 pd = 1'b0;
    follow(h + 3.0 * T, h - 7.0 * T, 1.0e9, d);
    expect_code(d, 250.5, 0.0, 0);
  endtask

  // Every output known while RST_N is low and every other input is unknown
  int reset_unknowns = 0;

  task automatic run_reset_unknowns();
    logic [17:0] outputs;
    outputs = {code, valid, trk, cnv, pin, az, lock, pd_a, fast};
    foreach (outputs[i]) begin
      checks++;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        reset_unknowns++;
    end
    if (reset_unknowns != 0) begin
      failures++;
      $display("FAIL %0.1f ns reset: outputs %b, %0d unknown", $realtime, outputs, reset_unknowns);
    end
  endtask

  // MAIN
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
      run_gated();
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
    #1 rst_n = 1'b0;
    #1 run_reset_unknowns();
    #1 pd = 1'b1;

    if ($value$plusargs("case=%s", selected))
      to_run.push_back(selected);
    else
      to_run = all_cases;
    foreach (to_run[i])
      run_case(to_run[i]);

    $display("conversions = %0d", conversions);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $display("ctrl_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
