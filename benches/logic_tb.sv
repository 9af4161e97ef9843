// Self-checking testbench of column_ctrl around the real-number model of the column.
`timescale 1ns/1ps

module logic_tb;

  localparam real T = 10.0;           // clock period, ns
  localparam real LSB = 0.6 / 512.0;  // V
  localparam int  TOLERANCE = 2;      // codes about floor(x)

  logic       clk, rst_n, pd, c1, c2;
  logic [7:0] ph;
  logic       mode12;
  logic [8:0] code;
  logic [2:0] frac;
  logic       valid, trk, cnv, pin, az, lock, pd_a, fast;

  // COLUMN
  real  x_next = 0.0;                 // LSB above 0.2 V
  real  vin = 0.2;
  real  rampc, rampf;
  logic c1_model, c2_model;
  bit   unknown_inputs = 1;       // c1, c2 and the phases unknown for the reset test

  always @(x_next)
    vin = 0.2 + x_next * LSB;

  assign c1 = unknown_inputs ? 1'bx : c1_model;
  assign c2 = unknown_inputs ? 1'bx : c2_model;

  column_ctrl dut (.*);
  column_model model (.vin, .rampc, .rampf, .az, .lock, .pd_a, .c1(c1_model), .c2(c2_model));
  ramp_source ramps (.az, .rampc, .rampf);

  // PHASES
  // PHk is CLK delayed by k eighths of a clock plus phase_offset. A phase ahead of CLK is made by
  // delaying CLK a clock less its lead, which the periodic clock allows. The offset is changed only
  // in reset.
  real        phase_offset = 0.0;  // ns, PH0 against CLK
  logic [7:0] phases = '0;

  function automatic real phase_delay(input int k);
    real delay;
    delay = k * T / 8.0 + phase_offset;
    return delay < 0.0 ? delay + T : delay;
  endfunction

  for (genvar k = 0; k < 8; k++) begin : phase
    always @(clk)
      phases[k] <= #(phase_delay(k)) clk;
  end

  assign ph = unknown_inputs ? 'x : phases;

  // SCOREBOARD
  // c1 and c2 are taken on the edges where column_ctrl samples them. A comparator edge in the same
  // time step as the clock edge leaves the order open, so such a sample is read back from the flop
  // that column_ctrl loaded, and counted.
  real  hold_at = -1.0e9;
  logic coarse[1:16];                 // c1 at H + 2k
  logic fine1[0:31], fine2[0:31];     // c1 and c2 at H + 33.5 + n
  real  seen1[0:31], seen2[0:31];     // last fall of c1 and c2 up to that sample
  logic last_coarse;
  real  moved1 = -1.0, moved2 = -1.0;  // last change of c1 and c2
  real  dropped1 = -1.0, dropped2 = -1.0;  // last fall of c1 and c2
  bit   wide = 0;                     // MODE12 at the start of the conversion
  int   edge_samples = 0;

  always @(c1)
    moved1 = $realtime;

  always @(c2)
    moved2 = $realtime;

  always @(negedge c1)
    dropped1 = $realtime;

  always @(negedge c2)
    dropped2 = $realtime;

  // pin opens on the edge that starts a conversion; the bench never moves MODE12 on an edge
  always @(negedge pin)
    wide = mode12 === 1'b1;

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
      seen1[n] = dropped1;
      seen2[n] = dropped2;
    end
  end

  // PHASE WORD READS
  // The sequencer copies a phase word on the edge that sets its fell flag. The word is the one
  // captured at the comparator's last fall, which must lie at least 5 ns before that edge.
  localparam real READ_MARGIN = 5.0;  // ns
  real read_margin = 1.0e9;
  int  word_reads = 0;

  task automatic phase_read(input real fall);
    word_reads++;
    if ($realtime - fall < read_margin)
      read_margin = $realtime - fall;
  endtask

  always @(posedge dut.fell1)
    phase_read(dropped1);

  always @(posedge dut.fell2)
    phase_read(dropped2);

  // The lock step A comes from c1, and B1 and B2 from the first low fine sample of each comparator
  // after it was seen high (CMP1 needs no high sample unless the lock was forced). The code is
  // 32A - B1, else 32A - 16 - B2, else full scale if CMP1 never rose after a forced lock.
  // The 12-bit code takes the deciding fall's place u in clocks after PH0's edge at fine sample 0,
  // 256A - ceil(8u), or 256A - 128 - ceil(8u) for CMP2, so it uses neither the samples' count nor
  // the phase words.
  int  cmp2_decisions = 0;
  int  phase_ties = 0;
  real fall_at;                       // the deciding fall, or -1

  // Eighths of a clock from PH0's edge at fine sample 0 up to the fall. A fall on a phase edge is a
  // tie, which either reading of the phase matches.
  task automatic eighths(input real at, output int whole, output bit tie);
    longint after_ps;
    after_ps = longint'((at - hold_at - 33.5 * T - phase_offset) * 1000.0);
    whole = $rtoi($ceil(after_ps / (T * 125.0)));
    tie = after_ps == longint'(whole * T * 125.0);
  endtask

  task automatic decode(output int level, output int level12, output bit tie, output string path);
    int steps, count1, count2, whole;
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

    tie = 0;
    fall_at = fell1 ? seen1[count1] : fell2 ? seen2[count2] : -1.0;
    if (fell1 || fell2) begin
      eighths(fall_at, whole, tie);
      level12 = 256 * steps - (fell1 ? 0 : 128) - whole;
    end else
      level12 = over && !rise1 ? 4095 : 0;
    level12 = level12 < 0 ? 0 : level12 > 4095 ? 4095 : level12;
  endtask

  `include "column_timeline.svh"

  // HOOKS OF THE SHARED CHECKER
  bit         monotonic = 0;  // codes must not fall from one conversion to the next
  logic [8:0] previous;
  int         previous12;
  int         code12;         // {CODE, FRAC} of the last 12-bit conversion
  string      decided;        // the deciding comparator of the last conversion

  // Where the lock moves up a step the 12-bit code falls back by 8 times the boundary step, 1.6 to
  // 1.8 LSB12, so a 12-bit sweep allows a fall of 2.
  localparam int FALL_BACK = 2;

  task automatic reset_bench();
    previous = '0;
    previous12 = 0;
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
  //
  // In 12-bit mode {CODE, FRAC} must equal the decode of the fall, within one LSB12 where the fall
  // is on a phase edge, and well outside the range it must sit on its rail (FRAC 0 or 7). In 9-bit
  // mode FRAC must be 0.
  task automatic expect_conversion(input logic [8:0] d, input real x);
    string path;
    int expected, expected12, error12;
    bit tie, outside;
    decode(expected, expected12, tie, path);
    outside = x < -TOLERANCE || x >= 512.0 + TOLERANCE;
    expect_code(d, x, 0.0, outside ? 0 : TOLERANCE);
    if (wide) begin
      code12 = {d, frac};
      error12 = code12 - expected12;
      check(!$isunknown(frac) && (tie ? error12 <= 1 && error12 >= -1 : error12 == 0),
            $sformatf("x = %0.3f code %0d frac %0d (%0d LSB12), the fall gives %0d (%s, %0.3f ns)", x,
                      d, frac, code12, expected12, path, fall_at - hold_at));
      if (outside)
        check(frac === (x < 0.0 ? 3'd0 : 3'd7), $sformatf("x = %0.3f frac %0d off its rail", x, frac));
      if (monotonic)
        check(code12 >= previous12 - FALL_BACK,
              $sformatf("x = %0.3f 12-bit code %0d after %0d", x, code12, previous12));
      previous12 = code12;
      if (tie)
        phase_ties++;
    end else begin
      check(d === 9'(expected), $sformatf("x = %0.3f code %0d, the samples give %0d (%s)", x, d, expected, path));
      check(frac === 3'd0, $sformatf("x = %0.3f frac %0d in 9-bit mode", x, frac));
      if (monotonic)
        check(d >= previous, $sformatf("x = %0.3f code %0d after %0d", x, d, previous));
    end
    previous = d;
    decided = path;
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

  // 12-BIT CASES
  task automatic run_sweep12();
    real inputs[];
    ramp_inputs(-2.0, 0.3, 1721, inputs);
    mode12 = 1'b1;
    monotonic = 1;
    back_to_back(inputs);
    monotonic = 0;
  endtask

  // The top of the range, then the clamps below 0 and above 512
  task automatic run_rails12();
    real inputs[];
    mode12 = 1'b1;
    ramp_inputs(500.0, 0.1, 126, inputs);
    inputs[120] = 514.0;
    inputs[121] = (0.82 - 0.2) / LSB;
    inputs[122] = -0.5;
    inputs[123] = -3.0;
    inputs[124] = -15.0;
    inputs[125] = (0.18 - 0.2) / LSB;
    back_to_back(inputs);
  endtask

  // MODE12 is set 2 ns before the edge that starts each conversion and inverted 2 ns after it, so a
  // conversion that takes the mode anywhere but at its start reads in the wrong mode.
  task automatic run_modes();
    real inputs[] = '{200.3, 200.3, 77.55, 77.55, 451.8, 12.9, 12.9, 300.15, 300.15};
    bit  modes[]  = '{1, 0, 1, 1, 0, 1, 0, 0, 1};
    real released, h;
    logic [8:0] d;
    int  fractions;
    reset_column(0, released);
    h = released + 30.0 * T;
    fractions = 0;
    foreach (inputs[i]) begin
      x_next = inputs[i];
      fork
        follow(h, released, 1.0e9, d);
        begin
          wait_until(h - 3.2 * T);
          mode12 = modes[i];
          wait_until(h - 2.8 * T);
          mode12 = !modes[i];
        end
      join
      expect_conversion(d, inputs[i]);
      check(wide == modes[i], $sformatf("conversion %0d taken in the wrong mode", i));
      if (wide && frac != 0)
        fractions++;
      h = h + 95.0 * T;
    end
    check(fractions > 0, "no 12-bit conversion with FRAC above 0");
  endtask

  // A 12-bit conversion, then PD or RST_N at h + at in the next one. PD keeps CODE and FRAC, RST_N
  // clears them, and the conversion after either is whole.
  task automatic run_abort12(input bit by_reset, input real at);
    real released, h;
    logic [8:0] d;
    nominal_column();
    mode12 = 1'b1;
    reset_column(0, released);
    h = released + 30.0 * T;
    x_next = 200.3;
    follow(h, released, 1.0e9, d);
    expect_conversion(d, 200.3);
    check(frac != 0, "FRAC 0 ahead of the abort");
    h = h + 95.0 * T;
    x_next = 431.65;
    follow(h, released, at, d);
    wait_until(h + at * T);
    if (by_reset) begin
      rst_n = 1'b0;
      #0.1 expect_outputs("RST_N abort", 1, 1, 1, 0, 1, 0, 9'd0, 3'd0, 1, 1);
      exp_code = '0;
      exp_frac = '0;
      idle($realtime + 5.0 * T, 1, 1);
      @(negedge clk);
      rst_n = 1'b1;
      released = $realtime;
      h = released + 30.0 * T;
    end else begin
      pd = 1'b1;
      #0.1 expect_outputs("PD abort", 1, 1, 1, 0, 1, 0, exp_code, exp_frac, 1, 1);
      idle($realtime + 4.0 * T, 1, 1);
      @(negedge clk);
      pd = 1'b0;
      released = $realtime;
      h = h + ($ceil(at) + 30.0) * T;
    end
    x_next = 300.6;
    follow(h, released, 1.0e9, d);
    expect_conversion(d, 300.6);
  endtask

  // FALL ACROSS A SAMPLE EDGE
  // The deciding fall moves across the rising CLK edge of a fine sample from 5.5 ns ahead of it in
  // 10 ps steps, with the phases shifted against CLK. The model places the fall itself: its
  // crossing moves T / gain per LSB of input and its output keeps the picosecond, so each step is
  // 0.001 gain of an LSB. A probe conversion near the edge gives the fall's place.
  localparam real FIRST_PLACE = -5.5;  // ns from the edge
  localparam real PLACE_STEP = 0.01;

  task automatic run_fall_sweep(input real offset, input bit second, input int sample,
                                input real probe, input int places);
    real edge_at, gain, place, placed, x, released, h;
    int  previous_code12, lowest, highest;
    logic [8:0] d;
    bit  fractions[8];
    string path;
    path = second ? "CMP2" : "CMP1";
    gain = second ? model.gain2 : model.gain1;
    nominal_column();
    phase_offset = offset;
    mode12 = 1'b1;
    reset_column(0, released);
    h = released + 30.0 * T;
    x_next = probe;
    follow(h, released, 1.0e9, d);
    expect_conversion(d, probe);
    edge_at = hold_at + (33.5 + sample) * T;
    placed = fall_at - edge_at;
    check(decided == path && placed > -T && placed < T,
          $sformatf("probe at x = %0.3f: %s fell %0.3f ns from sample %0d", probe, decided, placed, sample));
    foreach (fractions[i])
      fractions[i] = 0;
    lowest = 4096;
    highest = -1;
    for (int i = 0; i < places; i++) begin
      place = FIRST_PLACE + PLACE_STEP * i;
      x = probe + (placed - place) * gain / T;
      h = h + 95.0 * T;
      x_next = x;
      follow(h, released, 1.0e9, d);
      expect_conversion(d, x);
      edge_at = hold_at + (33.5 + sample) * T;
      check(decided == path && fall_at - edge_at > place - 0.002 && fall_at - edge_at < place + 0.002,
            $sformatf("x = %0.5f: %s fell %0.3f ns from sample %0d, placed at %0.3f", x, decided,
                      fall_at - edge_at, sample, place));
      if (i > 0)
        check(code12 - previous_code12 <= 1 && code12 - previous_code12 >= -1,
              $sformatf("fall %0.2f ns from sample %0d: 12-bit code %0d after %0d", place, sample,
                        code12, previous_code12));
      previous_code12 = code12;
      fractions[frac] = 1;
      lowest = code12 < lowest ? code12 : lowest;
      highest = code12 > highest ? code12 : highest;
    end
    if ((places - 1) * PLACE_STEP >= T)
      foreach (fractions[i])
        check(fractions[i], $sformatf("FRAC %0d never read across sample %0d", i, sample));
    $display("logic_tb: %s, phases %+0.1f ns: fall %0.2f to %0.2f ns from sample %0d, 12-bit codes %0d to %0d",
             path, offset, FIRST_PLACE, place, sample, highest, lowest);
    phase_offset = 0.0;
  endtask

  // Across sample 16 of CMP1 (x = 240.6) and sample 17 of CMP2 (x = 223.6, where CMP1 locks at step
  // 8 and falls after the window), 5.5 ns either side. At the end of the window only CMP1's falls
  // ahead of the last sample are swept, because a later one passes the decision to CMP2.
  real offsets[3] = '{-1.0, 0.0, 1.0};

  task automatic run_fall_sweeps();
    foreach (offsets[i]) begin
      run_fall_sweep(offsets[i], 0, 16, 240.6, 1101);
      run_fall_sweep(offsets[i], 1, 17, 223.6, 1101);
    end
  endtask

  task automatic run_window_end();
    foreach (offsets[i])
      run_fall_sweep(offsets[i], 0, 31, 225.6, 550);
  endtask

  // MAIN
  real   gated_inputs[] = '{3.5, 95.75, 200.25, 318.6, 455.9, 507.3};
  string names[16] = '{"sweep", "rails", "boundaries", "gated", "pd_h5", "pd_h40", "pd_wake",
                       "rst_conv", "sweep12", "rails12", "gated12", "modes", "pd12", "rst12",
                       "fall_sweep", "window_end"};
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
      8: run_sweep12();
      9: run_rails12();
      10: begin
        mode12 = 1'b1;
        run_gated(gated_inputs);
      end
      11: run_modes();
      12: run_abort12(0, 60.3);
      13: run_abort12(1, 45.3);
      14: run_fall_sweeps();
      15: run_window_end();
    endcase
    mode12 = 1'b0;
  endtask

  initial begin
    {rst_n, pd, mode12} = 3'bxxx;
    #1 rst_n = 1'b0;
    #1 run_reset_unknowns();
    #1 {pd, mode12, unknown_inputs} = 3'b100;

    if (!$value$plusargs("case=%s", only))
      only = "";
    foreach (names[i])
      run(i);

    $display("logic_tb: %0d CMP2 decisions, %0d samples on a comparator edge, %0d falls on a phase edge",
             cmp2_decisions, edge_samples, phase_ties);
    check(word_reads > 0 && read_margin >= READ_MARGIN - 0.001,
          $sformatf("a phase word read %0.3f ns after its fall", read_margin));
    $display("logic_tb: phase words read at least %0.3f ns after their falls (%0d reads)", read_margin,
             word_reads);
    report("logic_tb");
    $finish;
  end

endmodule
