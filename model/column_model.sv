// Real-number model of the analog column: sampled input, X1 and X2, CMP1 and CMP2.
`timescale 1ns/1ps

module column_model (
  input  real  vin,     // column input, V
  input  real  rampc,   // staircase, V
  input  real  rampf,   // fine ramp, V
  input  logic az,      // the input is held on its fall
  input  logic lock,
  input  logic pd_a,
  output logic c1,
  output logic c2
);

  // PARAMETERS
  // Levels are referred to X. Each value comes from a block run at the corner (benches/model_slice.sp
  // locked at 0.2375, 0.5 and 0.8 V, or benches/cmp_step.sp), as model/characterise.py takes it; the
  // defaults are those runs at tt on the extracted core (model bench at tt, 2026-12-24).
  real lsb_mv          = 600.0 / 512.0;
  real vref            = 0.5;      // V, fine ramp level at lock
  real settle_ns       = 2.08;     // slice: X1 after a staircase step, time constant
  real lock_low_mv     = -0.64;    // slice at 0.2375 V: X1 after lock against the staircase level
  real lock_mid_mv     = -0.95;    // slice at 0.5 V
  real lock_top_mv     = -1.32;    // slice at 0.8 V
  real gain1           = 0.9901;   // slice: fine-range gain of X1
  real gain2           = 0.9899;   // slice: of X2
  real half_step_lsb   = 15.92;    // slice: X2 below X1 after lock
  real offset1_mv      = 0.13;     // slice trip less the fine delay at the fine slope
  real offset2_mv      = 0.14;     // (the sampling side's charge included)
  real fine_delay1_ns  = 16.27;    // cmp_step: output after the crossing on the fine ramp
  real fine_delay2_ns  = 16.27;
  real step_delay_ns   = 6.76;     // cmp_step, 15 and 2 mV steps: step_delay_ns + step_charge / overdrive
  real step_charge     = 13.5;     // ns mV
  real dip1_low_mvns   = 0.79;     // slice at 0.2375 V: area of X1 below its locked level after LOCK
  real dip1_mid_mvns   = 1.31;     // slice at 0.5 V
  real dip1_top_mvns   = 1.75;     // slice at 0.8 V
  real dip2_low_mvns   = -109.3;   // the same for X2
  real dip2_mid_mvns   = -108.7;
  real dip2_top_mvns   = -108.2;
  real tick_ns         = 2.0;      // own step while X settles

  // PARAMETER FILE
  // +model=FILE reads "name value" lines over the defaults.
  initial begin : load
    string path, name;
    int    file, count;
    real   value;
    if ($value$plusargs("model=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("column_model: cannot open %s", path);
        $fatal(1);
      end
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count == 2)
          set(name, value);
        else if (count > 0) begin
          $display("column_model: unreadable line in %s", path);
          $fatal(1);
        end
      end
      $fclose(file);
    end
  end

  task automatic set(input string name, input real value);
    if (name == "settle_ns")
      settle_ns = value;
    else if (name == "lock_low_mv")
      lock_low_mv = value;
    else if (name == "lock_mid_mv")
      lock_mid_mv = value;
    else if (name == "lock_top_mv")
      lock_top_mv = value;
    else if (name == "gain1")
      gain1 = value;
    else if (name == "gain2")
      gain2 = value;
    else if (name == "half_step_lsb")
      half_step_lsb = value;
    else if (name == "offset1_mv")
      offset1_mv = value;
    else if (name == "offset2_mv")
      offset2_mv = value;
    else if (name == "fine_delay1_ns")
      fine_delay1_ns = value;
    else if (name == "fine_delay2_ns")
      fine_delay2_ns = value;
    else if (name == "step_delay_ns")
      step_delay_ns = value;
    else if (name == "step_charge")
      step_charge = value;
    else if (name == "dip1_low_mvns")
      dip1_low_mvns = value;
    else if (name == "dip1_mid_mvns")
      dip1_mid_mvns = value;
    else if (name == "dip1_top_mvns")
      dip1_top_mvns = value;
    else if (name == "dip2_low_mvns")
      dip2_low_mvns = value;
    else if (name == "dip2_mid_mvns")
      dip2_mid_mvns = value;
    else if (name == "dip2_top_mvns")
      dip2_top_mvns = value;
    else if (name == "tick_ns")
      tick_ns = value;
    else begin
      $display("column_model: unknown parameter %s", name);
      $fatal(1);
    end
  endtask

  // LOCK ERROR
  // Straight lines between the three levels that the block runs lock on.
  function automatic real between(input real level, input real low, input real mid, input real top);
    if (level < 0.5)
      return low + (mid - low) * (level - 0.2375) / (0.5 - 0.2375);
    return mid + (top - mid) * (level - 0.5) / (0.8 - 0.5);
  endfunction

  function automatic real lock_error_mv(input real level);
    return between(level, lock_low_mv, lock_mid_mv, lock_top_mv);
  endfunction

  // LOCK TRANSIENT
  // The model moves X to its locked level at once, while on the transistors X dips as the bottom
  // plates change over. A comparator still deciding a rise at the lock (CMP1 at a forced lock of
  // step 16) loses the dip's area from the overdrive that it has integrated, and needs
  // area / overdrive longer to decide. The area is taken between the same three levels.
  function automatic real dip_mvns(input int k, input real level);
    return k == 1 ? between(level, dip1_low_mvns, dip1_mid_mvns, dip1_top_mvns)
                  : between(level, dip2_low_mvns, dip2_mid_mvns, dip2_top_mvns);
  endfunction

  // X1 AND X2
  // Unlocked, both follow the staircase through S1, S2 with one time constant. Locked, X1 keeps
  // the staircase level plus its lock error, X2 sits half a step lower, and both follow the fine
  // ramp at their fine-range gains.
  real held = 0.0;          // V
  real x1 = 0.2, x2 = 0.2;  // V
  real level1 = 0.2;        // X1 at lock, V
  real last_c = 0.2, last_t = 0.0;

  function automatic real follow(input real x, input real from, input real to, input real span);
    real slope, decay;
    if (span <= 0.0)
      return x;
    slope = (to - from) / span;
    decay = $exp(-span / settle_ns);
    return to - settle_ns * slope + (x - from + settle_ns * slope) * decay;
  endfunction

  // COMPARATORS
  // Each output changes a delay after its input crosses the trip level: the fine delay while the
  // fine ramp moves X, otherwise the step delay at the overdrive that X settles to.
  logic out[1:2];
  logic next[1:2];         // value of a scheduled change
  bit   waiting1 = 1'b0, waiting2 = 1'b0;  // a change is scheduled; scalars, so that wait works
  real  due[1:2];
  real  crossed[1:2];      // when the input last crossed the trip level
  real  margin[1:2];       // X above the trip level, mV
  real  charge[1:2];       // overdrive integrated by a pending rise, mV ns
  real  charged_to[1:2];   // up to this time
  real  rate[1:2];         // the overdrive that it integrates, mV

  initial begin
    out = '{1'b0, 1'b0};
    margin = '{0.0, 0.0};
    charge = '{0.0, 0.0};
    c1 = 1'b0;
    c2 = 1'b0;
  end

  function automatic real step_delay(input real overdrive_mv);
    if (overdrive_mv < 0.05)
      overdrive_mv = 0.05;
    return step_delay_ns + step_charge / overdrive_mv;
  endfunction

  function automatic bit busy(input int k);
    return k == 1 ? waiting1 : waiting2;
  endfunction

  task automatic reschedule(input int k, input bit pending, input real at, input logic value);
    due[k] = at;
    next[k] = value;
    if (k == 1) begin
      waiting1 = pending;
      disable drive1.pause1;
    end else begin
      waiting2 = pending;
      disable drive2.pause2;
    end
  endtask

  task automatic finish(input int k);
    if (!busy(k) || $realtime < due[k] - 0.001)  // delays round to the picosecond
      return;
    out[k] = next[k];
    if (k == 1) begin
      waiting1 = 1'b0;
      c1 = next[k];
    end else begin
      waiting2 = 1'b0;
      c2 = next[k];
    end
  endtask

  // A change waits for its time, and a new schedule cuts the wait short by disabling the pause.
  // Icarus never frees the threads of a fork ended by join_any and disable, nor a thread disabled
  // while it waits on an event (about 2.7 kB each), so the pause holds a delay alone.
  always begin : drive1
    wait (waiting1);
    begin : pause1
      #(due[1] - $realtime);
    end
    finish(1);
  end

  always begin : drive2
    wait (waiting2);
    begin : pause2
      #(due[2] - $realtime);
    end
    finish(2);
  end

  // One comparator after its input moved from previous to present (mV above the trip level) over the
  // span ending at this instant. target is the overdrive: unlocked, the level that X settles to;
  // locked, X's own, which the fine ramp takes down while a rise is still pending.
  // A fall comes the fine delay after the crossing on the fine ramp, otherwise the step delay. A rise
  // integrates target: the output rises once the overdrive integrated from step_delay_ns after the
  // crossing reaches step_charge, which is the step delay at a steady overdrive. At the lock itself
  // (locking) the dip of X takes its area back from the integrated overdrive.
  task automatic decide(input int k, input real previous, input real present, input real span,
                        input real target, input bit on_ramp, input bit locking);
    real at, delay, now;
    logic value;
    now = $realtime;
    value = present > 0.0;
    if ((previous > 0.0) != value)
      crossed[k] = now - (span > 0.0 ? span * present / (present - previous) : 0.0);
    if (value == out[k]) begin
      if (busy(k))
        reschedule(k, 1'b0, 0.0, value);  // back before the output moved
      return;
    end

    if (!value) begin
      delay = on_ramp ? (k == 1 ? fine_delay1_ns : fine_delay2_ns) : step_delay(-target);
      at = crossed[k] + delay;
      if (at < now)
        at = now;
      if (!busy(k) || at < due[k])
        reschedule(k, 1'b1, at, value);
      return;
    end

    if (busy(k) && next[k] === 1'b1) begin
      if (now > charged_to[k]) begin
        charge[k] += rate[k] * (now - charged_to[k]);
        charged_to[k] = now;
      end
    end else begin
      charge[k] = 0.0;
      charged_to[k] = crossed[k] + step_delay_ns;
    end
    rate[k] = target < 0.05 ? 0.05 : target;
    if (locking)
      charge[k] -= dip_mvns(k, rampc);
    at = (charged_to[k] > now ? charged_to[k] : now)
         + (charge[k] < step_charge ? (step_charge - charge[k]) / rate[k] : 0.0);
    reschedule(k, 1'b1, at, 1'b1);
  endtask

  // EVALUATION
  task automatic evaluate(input bit locking);
    real span, previous1, previous2, present1, present2, target, fine_ramp;
    span = $realtime - last_t;
    previous1 = margin[1];
    previous2 = margin[2];

    if (pd_a !== 1'b0 || az !== 1'b0) begin
      x1 = follow(x1, last_c, rampc, span);
      x2 = x1;
      margin = '{0.0, 0.0};
      reschedule(1, 1'b0, 0.0, 1'b0);
      reschedule(2, 1'b0, 0.0, 1'b0);
      out = '{1'b0, 1'b0};
      c1 = 1'b0;
      c2 = 1'b0;
    end else begin
      if (lock) begin
        if (locking)
          level1 = rampc + 1.0e-3 * lock_error_mv(rampc);
        fine_ramp = rampf - vref;
        x1 = level1 + gain1 * fine_ramp;
        x2 = level1 - 1.0e-3 * half_step_lsb * lsb_mv + gain2 * fine_ramp;
      end else begin
        x1 = follow(x1, last_c, rampc, span);
        x2 = x1;
      end
      present1 = 1.0e3 * (x1 - held) - offset1_mv;
      present2 = 1.0e3 * (x2 - held) - offset2_mv;
      margin = '{present1, present2};
      target = 1.0e3 * (lock ? 0.0 : rampc - held);
      decide(1, previous1, present1, locking ? 0.0 : span,
             lock ? present1 : target - offset1_mv, lock && !locking, locking);
      decide(2, previous2, present2, locking ? 0.0 : span,
             lock ? present2 : target - offset2_mv, lock && !locking, locking);
    end

    last_c = rampc;
    last_t = $realtime;
  endtask

  always @(negedge az) begin
    held = vin;
    evaluate(1'b0);
  end

  // While S1 and S2 are on in a conversion, the model steps itself every tick_ns, so that X
  // settles between the bench's ramp updates.
  always @(rampc or rampf or posedge az or pd_a)
    evaluate(1'b0);

  always #(tick_ns)
    if (az === 1'b0 && lock === 1'b0)
      evaluate(1'b0);

  always @(posedge lock)
    evaluate(1'b1);

  always @(negedge lock)
    evaluate(1'b0);

endmodule
