// Sequencer, comparator sampling and code arithmetic of one ADC column.
`timescale 1ns/1ps

module column_ctrl (
  input  logic       clk, rst_n, pd, c1, c2,
  output logic [8:0] code,
  output logic       valid, trk, cnv, pin, az, lock, pd_a, fast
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
    end else if (start) begin
      busy   <= 1'b1;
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
        end
        if (sample1)
          rise1 <= 1'b1;
        if (!fell2 && !sample2 && rise2) begin
          fell2  <= 1'b1;
          count2 <= index;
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

  // Code and valid survive PD, so a readout can collect them while the column sleeps.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else if (busy && now == 0) begin
      valid <= 1'b0;
    end else if (busy && now == LOAD) begin
      code  <= clamped;
      valid <= 1'b1;
    end

endmodule
