// Conversions of the column model with its control logic, one for each input of a list or sweep.
`timescale 1ns/1ps

module model_tb;

  localparam real LSB = 0.6 / 512.0;

  logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0, c1, c2;
  logic [8:0] code;
  logic       valid, trk, cnv, pin, az, lock, pd_a, fast;
  logic [7:0] ph = '0;
  logic       mode12 = 1'b0;
  logic [2:0] frac;
  real        vin, rampc, rampf;

  column_ctrl ctrl (.*);
  column_model model (.vin(vin), .rampc(rampc), .rampf(rampf), .az(az), .lock(lock), .pd_a(pd_a),
                      .c1(c1), .c2(c2));
  ramp_source ramps (.az(az), .rampc(rampc), .rampf(rampf));

  always #5 clk = ~clk;

  // PHASES
  // +mode12 converts in 12-bit mode, with PHk k eighths of a clock behind CLK. The phases run only
  // then, because their 16 edges a clock slow the 9-bit sweeps.
  initial
    mode12 = $test$plusargs("mode12");

  for (genvar k = 0; k < 8; k++) begin : phases
    always @(clk)
      if (mode12)
        ph[k] <= #(k * 1.25) clk;
  end

  // INPUTS
  // +inputs=FILE lists x in LSB, one a line; otherwise +first, +last and +step sweep it.
  real inputs[$];

  task automatic read_inputs();
    string path;
    int    file;
    real   x, first, last, step;
    if ($value$plusargs("inputs=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "model_tb: cannot open %s", path);
      while ($fscanf(file, "%f\n", x) == 1)
        inputs.push_back(x);
      if (!$feof(file))
        $fatal(1, "model_tb: unreadable line in %s", path);
      $fclose(file);
    end else if ($value$plusargs("first=%f", first) && $value$plusargs("last=%f", last)
                 && $value$plusargs("step=%f", step) && step > 0.0) begin
      for (int n = 0; first + n * step <= last + 1.0e-9; n++)
        inputs.push_back(first + n * step);
    end
    if (inputs.size() == 0)
      $fatal(1, "model_tb: no inputs (+inputs=FILE, or +first, +last and +step)");
  endtask

  // CONVERSIONS
  // The input moves to the next x two clocks after each hold, as in the transistor benches.
  int  output_file;
  int  held = 0;
  real x_held;

  always @(negedge az) begin
    x_held = inputs[held];
    held += 1;
    #20;
    if (held < inputs.size())
      vin = 0.2 + inputs[held] * LSB;
  end

  // HANG CHECK
  // A conversion takes 95 clocks; 200 without VALID is a hang. The loop below restarts the timer
  // by disabling it, because Icarus keeps every thread of a fork ended by join_any and disable.
  int done = 0;

  always begin : watchdog
    #2000;
    $fatal(1, "model_tb: no VALID within 200 clocks after conversion %0d", done);
  end

  initial begin
    string path;
    read_inputs();
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "model_tb: no +out=FILE");
    output_file = $fopen(path, "w");
    if (output_file == 0)
      $fatal(1, "model_tb: cannot write %s", path);
    if (mode12)
      $fdisplay(output_file, "# x code frac");
    else
      $fdisplay(output_file, "# x code");
    vin = 0.2 + inputs[0] * LSB;

    #22 rst_n = 1'b1;
    while (done < inputs.size()) begin
      disable watchdog;
      @(posedge valid);
      if (mode12)
        #1 $fdisplay(output_file, "%0.6f %0d %0d", x_held, code, frac);
      else
        #1 $fdisplay(output_file, "%0.6f %0d", x_held, code);
      done += 1;
    end
    $fclose(output_file);
    $display("conversions = %0d", done);
    report_memory();
    $finish;
  end

  // PEAK MEMORY
  // vvp reads its own high-water mark, because the rusage that its parent collects also counts
  // the parent's pages from before the exec.
  task automatic report_memory();
    int    file, kilobytes, found;
    string line;
    found = 0;
    file = $fopen("/proc/self/status", "r");
    if (file == 0)
      $fatal(1, "model_tb: cannot read /proc/self/status");
    while (!found && $fgets(line, file) > 0)
      if ($sscanf(line, "VmHWM: %d kB", kilobytes) == 1)
        found = 1;
    $fclose(file);
    if (!found)
      $fatal(1, "model_tb: no VmHWM in /proc/self/status");
    $display("peak_memory_kb = %0d", kilobytes);
  endtask

endmodule
