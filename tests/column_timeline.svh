// Included inside a testbench module of column_ctrl, which declares T, the DUT's ports, x_next
// (the input for the next hold, in LSB), the tasks reset_bench, nominal_column and
// expect_conversion, and the function coarse_c1 (c1 as the lock flop took it on the last edge).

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
  logic [2:0] exp_frac = '0;
  real        lock_at;       // lock edge of the last conversion, clocks from the hold
  logic       lock_c1;       // c1 at that edge

  task automatic expect_outputs(input string where, input bit p, input bit a, input bit t,
                                input bit n, input bit l, input bit v, input logic [8:0] d,
                                input logic [2:0] fr, input bit pa, input bit f);
    check(pin === p, $sformatf("%s pin %b, expected %b", where, pin, p));
    check(az === a, $sformatf("%s az %b, expected %b", where, az, a));
    check(trk === t, $sformatf("%s trk %b, expected %b", where, trk, t));
    check(cnv === n, $sformatf("%s cnv %b, expected %b", where, cnv, n));
    check(lock === l, $sformatf("%s lock %b, expected %b", where, lock, l));
    check(valid === v, $sformatf("%s valid %b, expected %b", where, valid, v));
    check(code === d, $sformatf("%s code %0d, expected %0d", where, code, d));
    check(frac === fr, $sformatf("%s frac %0d, expected %0d", where, frac, fr));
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
          && (coarse_c1() === 1'b1 || r == 32.0)) begin
        locked = 1;
        lock_at = r;
        lock_c1 = coarse_c1();
      end

      expect_outputs(where,
                     !(r >= -3.0 && r < 65.0),
                     !(r >= 0.0 && r < 65.0),
                     !(r >= 0.5 && r < 65.0),
                     r >= 0.5 && r < 65.0,
                     e < wake + T || (locked && r >= lock_at && r < 65.0),
                     r < 0.0 ? exp_valid : r >= 66.0,
                     r < 66.0 ? exp_code : code,
                     r < 66.0 ? exp_frac : frac,
                     e < wake + 0.5 * T,
                     e < wake + 3.5 * T);

      if (r >= 0.0)
        exp_valid = 0;
      if (r >= 66.0) begin
        d = code;
        exp_valid = 1;
        exp_code = code;
        exp_frac = frac;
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
      expect_outputs("idle", 1, 1, 1, 0, pa, exp_valid, exp_code, exp_frac, pa, f);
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
    reset_bench();
    exp_valid = 0;
    exp_code = '0;
    exp_frac = '0;
    repeat (3) @(posedge clk);
    #1 check(sampling_state() && lock === 1'b1 && valid === 1'b0 && code === 9'd0 && frac === 3'd0
             && pd_a === 1'b1 && fast === 1'b1, "state in reset");
    @(negedge clk);
    rst_n = 1'b1;
    released = $realtime;
  endtask

  // Back-to-back conversions of the given inputs from reset with PD low
  task automatic back_to_back(input real inputs[]);
    real released, h;
    logic [8:0] d;
    reset_column(0, released);
    h = released + 30.0 * T;
    foreach (inputs[i]) begin
      x_next = inputs[i];
      follow(h, released, 1.0e9, d);
      expect_conversion(d, inputs[i]);
      h = h + 95.0 * T;
    end
  endtask

  // Power-gated conversions: PD falls on a falling edge, rises again just after VALID
  task automatic gated(input real x);
    real released, h;
    logic [8:0] d;
    @(negedge clk);
    x_next = x;
    pd = 1'b0;
    released = $realtime;
    h = released + 10.0 * T;
    follow(h, released, 1.0e9, d);
    expect_conversion(d, x);
    #0.5 pd = 1'b1;
    #0.1 expect_outputs("PD after VALID", 1, 1, 1, 0, 1, 1, d, exp_frac, 1, 1);
    idle($realtime + 20.0 * T, 1, 1);
  endtask

  task automatic run_gated(input real inputs[]);
    real released;
    nominal_column();
    reset_column(1, released);
    idle(released + 30.0 * T, 1, 1);
    foreach (inputs[i])
      gated(inputs[i]);
  endtask

  task automatic wait_until(input real t);
    #(t - $realtime);
  endtask

  // A conversion from reset with PD low, stopped just before the abort at h + at
  task automatic start_and_stop(input real x, input real at, output real h);
    real released;
    logic [8:0] d;
    nominal_column();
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
    #0.1 expect_outputs("PD abort", 1, 1, 1, 0, 1, 0, exp_code, exp_frac, 1, 1);
    idle($realtime + 4.0 * T, 1, 1);
    @(negedge clk);
    pd = 1'b0;
    released = $realtime;
    x_next = 300.5;
    follow(h + next_hold * T, released, 1.0e9, d);
    expect_conversion(d, 300.5);
  endtask

  task automatic run_rst_conv();
    real h, released;
    logic [8:0] d;
    start_and_stop(200.5, 20.3, h);
    rst_n = 1'b0;
    #0.1 expect_outputs("RST_N abort", 1, 1, 1, 0, 1, 0, 9'd0, 3'd0, 1, 1);
    exp_code = '0;
    exp_frac = '0;
    idle($realtime + 5.0 * T, 1, 1);
    @(negedge clk);
    rst_n = 1'b1;
    released = $realtime;
    x_next = 300.5;
    follow(released + 30.0 * T, released, 1.0e9, d);
    expect_conversion(d, 300.5);
  endtask

  // A 2 ns PD pulse during the wake restarts the 10-clock count
  task automatic run_pd_glitch();
    real released, h;
    logic [8:0] d;
    nominal_column();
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
    expect_conversion(d, 250.5);
  endtask

  // RESET TEST
  // Every output known while RST_N is low and every other input is unknown
  int reset_unknowns = 0;

  task automatic run_reset_unknowns();
    logic [20:0] outputs;
    outputs = {code, frac, valid, trk, cnv, pin, az, lock, pd_a, fast};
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

  // REPORT
  task automatic report(input string bench);
    $display("conversions = %0d", conversions);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $display("%s: %0d checks, %0d failures", bench, checks, failures);
  endtask
