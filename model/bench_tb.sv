`timescale 1ns / 1ps

// Drives the model from a list of timed events and writes its comparator input and dout.
// Event times count from the rise of ready, so every case starts from a settled, released chain.
module model_bench #(
    parameter PARAMETERS = "parameters.txt",
    parameter EVENTS     = "events.txt",
    parameter TRACE      = "trace.txt",
    parameter int    SEED       = 1,
    parameter bit    NOISE      = 1,
    parameter real   TRACE_NS   = 10.0
);

  real  rf_dbm = -40.0;
  logic rf_on = 1'b0, power_on = 1'b0, test_en = 1'b0, inject = 1'b0;
  logic dout, ready;
  real  comparator_in;
  real  start_ns, end_ns;

  receiver_model #(
      .PARAMETERS(PARAMETERS),
      .SEED(SEED),
      .NOISE(NOISE)
  ) receiver (
      .rf_dbm, .rf_on, .power_on, .test_en, .inject, .dout, .ready, .comparator_in
  );

  initial begin
    int events, trace, fields, rf, enable, pulse;
    real at_ns, power;
    reg [8*256-1:0] line;

    events = $fopen(EVENTS, "r");
    trace = $fopen(TRACE, "w");
    if (events == 0 || trace == 0) $fatal(1, "model_bench: cannot open %0s or %0s", EVENTS, TRACE);

    #1 power_on = 1'b1;
    wait (ready);
    start_ns = $realtime;
    $fdisplay(trace, "time rf_on inject comparator_in dout");

    fork
      // event list: time_ns rf_dbm rf_on test_en inject, and a last line 'end time_ns'
      begin
        while ($fgets(line, events)) begin
          fields = $sscanf(line, "%f %f %d %d %d", at_ns, power, rf, enable, pulse);
          if (fields == 5) begin
            if (start_ns + at_ns > $realtime) #(start_ns + at_ns - $realtime);
            rf_dbm = power;
            rf_on = rf[0];
            test_en = enable[0];
            inject = pulse[0];
          end else if ($sscanf(line, "end %f", at_ns) == 1) begin
            end_ns = start_ns + at_ns;
            if (end_ns > $realtime) #(end_ns - $realtime);
            $fclose(trace);
            $finish;
          end else if (fields != -1) begin
            $fatal(1, "model_bench: unreadable event line %0s", line);
          end
        end
        $fatal(1, "model_bench: %0s has no end line", EVENTS);
      end

      forever begin
        $fdisplay(trace, "%.3f %0d %0d %.6e %0d", $realtime - start_ns, rf_on, inject, comparator_in, dout);
        #(TRACE_NS);
      end
    join
  end

endmodule
