// Self-checking testbench of column_ctrl around the real-number model of the column.
`timescale 1ns/1ps

module logic_tb;

  localparam real T = 10.0;           // clock period, ns
  localparam real LSB = 0.6 / 512.0;  // V
  localparam int  TOLERANCE = 2;      // codes about floor(x)

  logic       clk, rst_n, pd, c1, c2;
  logic [8:0] code;
  logic       valid, trk, cnv, pin, az, lock, pd_a, fast;

  // COLUMN
  real  x_next = 0.0;                 // LSB above 0.2 V
  real  vin = 0.2;
  real  rampc, rampf;
  logic c1_model, c2_model;
  bit   unknown_inputs = 1;       // c1 and c2 unknown for the reset test

  always @(x_next)
    vin = 0.2 + x_next * LSB;

  assign c1 = unknown_inputs ? 1'bx : c1_model;
  assign c2 = unknown_inputs ? 1'bx : c2_model;

  column_ctrl dut (.*);
  column_model model (.vin, .rampc, .rampf, .az, .lock, .pd_a, .c1(c1_model), .c2(c2_model));
  ramp_source ramps (.az, .rampc, .rampf);

  // SCOREBOARD
  // c1 and c2 are taken on the edges where column_ctrl samples them. A comparator edge in the same
  // time step as the clock edge leaves the order open, so such a sample is read back from the flop
  // that column_ctrl loaded, and counted.
  real  hold_at = -1.0e9;
  logic coarse[1:16];                 // c1 at H + 2k
  logic fine1[0:31], fine2[0:31];     // c1 and c2 at H + 33.5 + n
  logic last_coarse;
  real  moved1 = -1.0, moved2 = -1.0;  // last change of c1 and c2
  int   edge_samples = 0;

  always @(c1)
    moved1 = $realtime;

  always @(c2)
    moved2 = $realtime;

  always @(negedge az) begin
    hold_at = $realtime;
    foreach (coarse[k])
      coarse[k] = 1'bx;
    foreach (fine1[n]) begin
      fine1[n] = 1'bx;
      fine2[n] = 1'bx;
    end
  end

  always @(negedge clk) begin : take_coarse
    real at, r;
    int  k;
    logic value;
    at = $realtime;
    r = (at - hold_at) / T;
    if (r >= 2.0 && r <= 32.0 && r == 2.0 * $floor(r / 2.0)) begin
      k = $rtoi(r) / 2;
      value = c1;
      #0.001;
      if (moved1 == at) begin
        value = k == 16 ? ~dut.over : dut.lock;
        edge_samples++;
      end
      coarse[k] = value;
      last_coarse = value;
    end
  end

  always @(posedge clk) begin : take_fine
    real at, r;
    int  n;
    logic value1, value2;
    at = $realtime;
    r = (at - hold_at) / T - 33.5;
    if (r >= 0.0 && r <= 31.0 && r == $floor(r)) begin
      n = $rtoi(r);
      value1 = c1;
      value2 = c2;
      #0.001;
      if (moved1 == at) begin
        value1 = dut.sample1;
        edge_samples++;
      end
      if (moved2 == at) begin
        value2 = dut.sample2;
        edge_samples++;
      end
      fine1[n] = value1;
      fine2[n] = value2;
    end
  end

  // The lock step A comes from c1, and B1 and B2 from the first low fine sample of each comparator
  // after it was seen high (CMP1 needs no high sample unless the lock was forced). The code is
  // 32A - B1, else 32A - 16 - B2, else full scale if CMP1 never rose after a forced lock.
  int cmp2_decisions = 0;

  task automatic decode(output int level, output string path);
    int steps, count1, count2;
    bit over, rise1, rise2, fell1, fell2;
    steps = 16;
    for (int k = 16; k >= 1; k--)
      if (coarse[k] === 1'b1)
        steps = k;
    over = steps == 16 && coarse[16] !== 1'b1;
    {rise1, rise2, fell1, fell2} = '0;
    for (int n = 0; n < 32; n++) begin
      if (!fell1 && fine1[n] === 1'b0 && (rise1 || !over)) begin
        fell1 = 1;
        count1 = n;
      end
      if (!fell2 && fine2[n] === 1'b0 && rise2) begin
        fell2 = 1;
        count2 = n;
      end
      rise1 |= fine1[n] === 1'b1;
      rise2 |= fine2[n] === 1'b1;
    end
    path = fell1 ? "CMP1" : fell2 ? "CMP2" : over && !rise1 ? "over range" : "no decision";
    level = fell1 ? 32 * steps - count1 : fell2 ? 32 * steps - 16 - count2 : over && !rise1 ? 511 : 0;
    level = level < 0 ? 0 : level > 511 ? 511 : level;
  endtask

  `include "column_timeline.svh"

  // HOOKS OF THE SHARED CHECKER
  bit         monotonic = 0;  // codes must not fall from one conversion to the next
  logic [8:0] previous;

  task automatic reset_bench();
    previous = '0;
  endtask

  task automatic nominal_column();
  endtask

  function automatic logic coarse_c1();
    return last_coarse;
  endfunction

  // Every code must be the one that the comparator samples give. Within the range it must also lie
  // within TOLERANCE of floor(x). The model's offsets (0.3 mV each), lock error (-1 mV) and the
  // 7.6 ns of fine delay that sampling one clock late leaves over stay under 2 LSB even where they
  // add. At the top a forced lock at step 16 with CMP1 still low reads full scale; with the drawn
  // comparator's parameters at typical the model reads 511 from x = 508, 3 LSB early, which these
  // checks count as failures (listed in signoff/pending). Well outside the range the code must sit
  // on its rail.
  task automatic expect_conversion(input logic [8:0] d, input real x);
    string path;
    int expected;
    decode(expected, path);
    check(d === 9'(expected), $sformatf("x = %0.3f code %0d, the samples give %0d (%s)", x, d, expected, path));
    expect_code(d, x, 0.0, x < -TOLERANCE || x >= 512.0 + TOLERANCE ? 0 : TOLERANCE);
    if (monotonic)
      check(d >= previous, $sformatf("x = %0.3f code %0d after %0d", x, d, previous));
    previous = d;
    if (path == "CMP2")
      cmp2_decisions++;
  endtask

  // CASES
  // Inputs from first in equal increments
  task automatic ramp_inputs(input real first, input real increment, input int count,
                             output real inputs[]);
    inputs = new[count];
    foreach (inputs[i])
      inputs[i] = first + increment * i;
  endtask

  task automatic run_sweep();
    real inputs[];
    ramp_inputs(-2.0, 0.25, 2065, inputs);
    monotonic = 1;
    back_to_back(inputs);
    monotonic = 0;
  endtask

  // Top of the range, then VIN at 0.82 V and 0.18 V
  task automatic run_rails();
    real inputs[];
    ramp_inputs(500.0, 0.1, 122, inputs);
    inputs[120] = (0.82 - 0.2) / LSB;
    inputs[121] = (0.18 - 0.2) / LSB;
    back_to_back(inputs);
  endtask

  // A quarter LSB to six LSB below each coarse boundary, where CMP1 locks a step late and CMP2
  // decides
  task automatic run_boundaries();
    real inputs[];
    int earlier;
    for (int boundary = 32; boundary < 512; boundary += 32) begin
      ramp_inputs(boundary - 6.25, 1.0, 7, inputs);
      earlier = cmp2_decisions;
      back_to_back(inputs);
      check(cmp2_decisions > earlier, $sformatf("no CMP2 decision below %0d", boundary));
    end
  endtask

  // MAIN
  real   gated_inputs[] = '{3.5, 95.75, 200.25, 318.6, 455.9, 507.3};
  string names[8] = '{"sweep", "rails", "boundaries", "gated", "pd_h5", "pd_h40", "pd_wake", "rst_conv"};
  string only;

  task automatic run(input int index);
    case_name = names[index];
    if (only != "" && only != case_name)
      return;
    case (index)
      0: run_sweep();
      1: run_rails();
      2: run_boundaries();
      3: run_gated(gated_inputs);
      4: run_pd_abort(5.2, 36.0);
      5: run_pd_abort(40.7, 71.0);
      6: run_pd_glitch();
      7: run_rst_conv();
    endcase
  endtask

  initial begin
    {rst_n, pd} = 2'bxx;
    #1 rst_n = 1'b0;
    #1 run_reset_unknowns();
    #1 {pd, unknown_inputs} = 2'b10;

    if (!$value$plusargs("case=%s", only))
      only = "";
    foreach (names[i])
      run(i);

    $display("logic_tb: %0d CMP2 decisions, %0d samples on a comparator edge", cmp2_decisions,
             edge_samples);
    report("logic_tb");
    $finish;
  end

endmodule
