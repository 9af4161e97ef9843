// Sequencer, comparator sampling and code arithmetic of one ADC column.
`timescale 1ns/1ps

module column_ctrl (
  input  logic       clk, rst_n, pd, c1, c2,
  input  logic [7:0] ph,      // PHk lags CLK by k eighths of a clock
  input  logic       mode12,
  output logic [8:0] code,
  output logic       valid, trk, cnv, pin, az, lock, pd_a, fast,
  output logic [2:0] frac
);

  // TIMING IN CLOCKS FROM THE HOLD
  localparam int LEAD    = 3;   // pin opens this far ahead of the hold
  localparam int WAKE    = 10;  // PD low before a hold
  localparam int TRACK   = 30;  // plates on the column before a hold
  localparam int STEPS   = 16;
  localparam int FINE    = 34;  // fine sample 0 is evaluated on this falling edge
  localparam int SAMPLES = 32;
  localparam int RESTORE = 65;
  localparam int LOAD    = 66;

  logic abort;
  assign abort = pd | ~rst_n;

  // POWER-DOWN AND FAST SETTLE
  logic wake1, wake2;

  always_ff @(posedge clk or posedge abort)
    if (abort) begin
      pd_a  <= 1'b1;
      wake1 <= 1'b1;
      wake2 <= 1'b1;
      fast  <= 1'b1;
    end else begin
      pd_a  <= 1'b0;
      wake1 <= pd_a;
      wake2 <= wake1;
      fast  <= wake2;
    end

  // START CONDITIONS
  logic [2:0] quiet;    // rising edges with PD low
  logic [4:0] settle;   // rising edges with the plates on the column
  logic       az_sync;  // az without the asynchronous abort
  logic       az_next;

  always_ff @(posedge clk or posedge abort)
    if (abort)
      quiet <= '0;
    else if (quiet != WAKE - LEAD)
      quiet <= quiet + 1'b1;

  // An abort raises az at once but az_sync only on the next falling edge. Counting
  // against az_sync makes a count restarted by an abort cover the full 30 clocks,
  // wherever in the clock period the abort came.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      settle <= '0;
    else if (!az_sync)
      settle <= '0;
    else if (settle != TRACK - LEAD)
      settle <= settle + 1'b1;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      az_sync <= 1'b1;
    else
      az_sync <= az_next;

  // FINE SAMPLERS
  logic sample1, sample2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample1 <= 1'b0;
      sample2 <= 1'b0;
    end else begin
      sample1 <= c1;
      sample2 <= c2;
    end

  // PHASE CAPTURE
  // Clocked by the comparator outputs, a domain of their own. The sequencer copies a word at the
  // falling edge that counts its fall, at least 5 ns after the fall.
  logic [7:0] word1, word2;

  always_ff @(negedge c1)
    word1 <= ph;

  always_ff @(negedge c2)
    word2 <= ph;

  // FALLING-EDGE SAMPLERS
  // half1 and half2 take the comparators on the falling edge after each fine sample, so that a
  // fall next to a rising edge is counted on an edge half a clock away from it.
  logic half1, half2;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      half1 <= 1'b0;
      half2 <= 1'b0;
    end else begin
      half1 <= c1;
      half2 <= c2;
    end

  // SEQUENCER
  logic              busy;
  logic signed [7:0] tick;    // falling edge last taken, in clocks from the hold
  logic signed [7:0] now;     // falling edge being taken
  logic [4:0]        step;    // coarse count A
  logic              over;    // lock forced with c1 low
  logic              rise1, fell1, rise2, fell2;
  logic [4:0]        count1, count2;  // B1, B2
  logic              start, coarse, last, fine;
  logic [4:0]        index;
  logic              wide;    // conversion in 12-bit mode
  logic [7:0]        held1, held2;  // phase words at the counted falls

  assign now    = tick + 8'sd1;
  assign start  = !busy && quiet == WAKE - LEAD && settle == TRACK - LEAD;
  assign coarse = busy && !lock && now >= 2 && now <= 2 * STEPS && !now[0];
  assign last   = now == 2 * STEPS;
  assign fine   = busy && now >= FINE && now < FINE + SAMPLES;
  assign index  = 5'(now - FINE);

  always_comb begin
    az_next = az;
    if (busy && now == 0)
      az_next = 1'b0;
    if (busy && now == RESTORE)
      az_next = 1'b1;
  end

  // Lock is held high through PD and reset, so rampnet keeps the S1 and S2 bootstrap capacitors
  // charged however long the column sleeps. It falls on the first falling edge after pd_a.
  always_ff @(negedge clk or posedge abort)
    if (abort) begin
      busy   <= 1'b0;
      tick   <= '0;
      pin    <= 1'b1;
      az     <= 1'b1;
      lock   <= 1'b1;
      step   <= '0;
      over   <= 1'b0;
      rise1  <= 1'b0;
      fell1  <= 1'b0;
      rise2  <= 1'b0;
      fell2  <= 1'b0;
      count1 <= '0;
      count2 <= '0;
      held1  <= '0;
      held2  <= '0;
      wide   <= 1'b0;
    end else if (start) begin
      busy   <= 1'b1;
      wide   <= mode12;
      tick   <= -8'(LEAD);
      pin    <= 1'b0;
      step   <= '0;
      over   <= 1'b0;
      rise1  <= 1'b0;
      fell1  <= 1'b0;
      rise2  <= 1'b0;
      fell2  <= 1'b0;
      count1 <= '0;
      count2 <= '0;
      held1  <= '0;
      held2  <= '0;
    end else if (busy) begin
      tick <= now;
      az   <= az_next;

      // The lock flop is the only sampler of c1 here. At step 16 the lock is forced
      // and over takes the sample instead.
      if (coarse) begin
        step <= step + 1'b1;
        lock <= c1 | last;
        over <= last & ~c1;
      end

      // A fall counts only after the comparator has been seen above VIN.
      if (fine) begin
        if (!fell1 && !sample1 && (rise1 || !over)) begin
          fell1  <= 1'b1;
          count1 <= index;
          held1  <= word1;
        end
        if (sample1)
          rise1 <= 1'b1;
        if (!fell2 && !sample2 && rise2) begin
          fell2  <= 1'b1;
          count2 <= index;
          held2  <= word2;
        end
        if (sample2)
          rise2 <= 1'b1;
      end

      if (now == RESTORE) begin
        pin  <= 1'b1;
        lock <= 1'b0;
      end
      if (now == LOAD)
        busy <= 1'b0;
    end else if (!pd_a) begin
      lock <= 1'b0;
    end

  // FALLING-EDGE COUNTS
  // Falling sample n is read on the falling edge after it. after1 and after2 give the fine sample
  // that follows the first low one, from falling sample -1, so that a fall just after the rising
  // edge of fine sample n - 1 is still placed before fine sample n.
  // The last falling sample is read on the edge that loads the code, so the code takes low1 and
  // low2 ahead of the flops. Read on the rising edge instead, the counts would reach the code flops
  // in half a clock, which the slow corner cannot meet.
  logic       rise1h, fell1h, rise2h, fell2h;
  logic [5:0] after1, after2;
  logic       halves;
  logic [5:0] next_sample;
  logic       low1, low2;   // the falling sample being read is the first low one

  assign halves      = busy && tick >= FINE - 1 && tick < FINE + SAMPLES;
  assign next_sample = 6'(tick - FINE + 1);
  assign low1        = halves && !fell1h && !half1 && (rise1h || !over);
  assign low2        = halves && !fell2h && !half2 && rise2h;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      {rise1h, fell1h, rise2h, fell2h} <= '0;
      after1 <= '0;
      after2 <= '0;
    end else if (!halves) begin
      if (!busy || tick < FINE) begin
        {rise1h, fell1h, rise2h, fell2h} <= '0;
        after1 <= '0;
        after2 <= '0;
      end
    end else begin
      if (low1) begin
        fell1h <= 1'b1;
        after1 <= next_sample;
      end
      if (half1)
        rise1h <= 1'b1;
      if (low2) begin
        fell2h <= 1'b1;
        after2 <= next_sample;
      end
      if (half2)
        rise2h <= 1'b1;
    end

  // TRACK AND CONVERT
  // Both follow az asynchronously, so they return at H + 65 with az and at once on
  // an abort, and move on the first rising edge after the hold.
  always_ff @(posedge clk or posedge az)
    if (az) begin
      trk <= 1'b1;
      cnv <= 1'b0;
    end else begin
      trk <= 1'b0;
      cnv <= 1'b1;
    end

  // CODE
  logic signed [10:0] top, level;
  logic [8:0]         clamped;

  assign top = $signed({1'b0, step, 5'd0});

  always_comb begin
    if (fell1)
      level = top - $signed({6'd0, count1});
    else if (fell2)
      level = top - 11'sd16 - $signed({6'd0, count2});
    else if (over && !rise1)
      level = 11'sd511;
    else
      level = 11'sd0;
  end

  assign clamped = level < 0 ? 9'd0 : level > 11'sd511 ? 9'd511 : level[8:0];

  // 12-BIT CODE
  // T = 7 - m, where PHm is the newest phase high at the fall. A mid-clock fall (m = 2 to 5) keeps
  // the rising-edge count. A fall near a rising edge takes the falling-edge count, which decides it
  // 2.5 ns or more from its own edge.
  function automatic logic [2:0] newest(input logic [7:0] word);
    newest = 3'd0;
    for (int m = 7; m >= 0; m--)
      if (word[m] && !word[(m + 1) % 8])
        newest = 3'(m);
  endfunction

  function automatic logic signed [7:0] standing(input logic [4:0] rising, input logic [2:0] m,
                                                 input logic seen, input logic [5:0] after);
    if (!seen || (m >= 3'd2 && m <= 3'd5))
      return $signed({3'd0, rising});
    if (m <= 3'd1)
      return $signed({2'd0, after});
    return after == 0 ? 8'sd0 : $signed({2'd0, after}) - 8'sd1;
  endfunction

  logic        [2:0]  newest1, newest2;
  logic signed [14:0] level12;
  logic        [11:0] clamped12;

  assign newest1 = newest(held1);
  assign newest2 = newest(held2);

  always_comb begin
    if (fell1)
      level12 = 15'sd8 * (top - standing(count1, newest1, fell1h || low1,
                                         low1 ? next_sample : after1)) + (15'sd7 - newest1);
    else if (fell2)
      level12 = 15'sd8 * (top - 11'sd16 - standing(count2, newest2, fell2h || low2,
                                                   low2 ? next_sample : after2))
                + (15'sd7 - newest2);
    else if (over && !rise1)
      level12 = 15'sd4095;
    else
      level12 = 15'sd0;
  end

  assign clamped12 = level12 < 0 ? 12'd0 : level12 > 15'sd4095 ? 12'd4095 : level12[11:0];

  // Code and valid survive PD, so a readout can collect them while the column sleeps.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      frac  <= '0;
      valid <= 1'b0;
    end else if (busy && now == 0) begin
      valid <= 1'b0;
    end else if (busy && now == LOAD) begin
      code  <= wide ? clamped12[11:3] : clamped;
      frac  <= wide ? clamped12[2:0] : 3'd0;
      valid <= 1'b1;
    end

endmodule
