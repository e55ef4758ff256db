`timescale 1ns / 1ps

module reset_tb;

  import checks::*;

  localparam real PERIOD = 62.5;
  localparam int CHIP = 16;
  localparam int RUN_LIMIT = 5000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test_en = 1'b0;
  logic start = 1'b0;
  logic ready = 1'b0;
  logic [4:0] delay = 5'd12;
  logic dout = 1'b0;
  logic inject, done, sout, strobe;

  controller dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // a chain of about five cycles, so the controller's inputs stay defined
  always @(inject) dout <= #(5.16 * PERIOD) inject === 1'b1;

  // watched from the first assertion of rst_n: at every output change and at every clock
  bit watching = 1'b0;
  int cycles = 0;
  int unknown_cycles = 0;
  int unknown_changes = 0;
  string first_unknown = "none";

  // Icarus's $isunknown reads a concatenation wrongly, so the reduction xor stands in
  function automatic bit unknown(input logic [3:0] outputs);
    return ^outputs === 1'bx;
  endfunction

  always @(inject, done, sout, strobe) begin
    if (watching && unknown({inject, done, sout, strobe})) begin
      if (unknown_changes == 0)
        first_unknown = $sformatf("inject, done, sout, strobe read %b at %0.1f ns",
                                  {inject, done, sout, strobe}, $realtime);
      unknown_changes++;
    end
  end

  always @(negedge clk) begin
    if (watching) begin
      cycles++;
      if (unknown({inject, done, sout, strobe})) begin
        if (unknown_cycles == 0 && unknown_changes == 0)
          first_unknown = $sformatf("inject, done, sout, strobe read %b at %0.1f ns",
                                    {inject, done, sout, strobe}, $realtime);
        unknown_cycles++;
      end
    end
  end

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_done();
    int waited = 0;
    while (done !== 1'b1 && waited < RUN_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    check("reset", done === 1'b1, "done after a run", "1", $sformatf("%b", done));
  endtask

  initial begin
    // the reset is asserted by an edge, since a level held from time zero triggers nothing
    #10 rst_n = 1'b0;
    #1 watching = 1'b1;
    check("reset", {inject, done, sout, strobe} === 4'b0, "outputs 1 ns into reset", "0000",
          $sformatf("%b", {inject, done, sout, strobe}));
    repeat (4) @(negedge clk);
    check("reset", {inject, done, sout, strobe} === 4'b0, "outputs at the end of reset", "0000",
          $sformatf("%b", {inject, done, sout, strobe}));
    rst_n = 1'b1;
    repeat (16) @(negedge clk);

    // start before ready, a full run, then test_en low in the burst and back
    test_en = 1'b1;
    pulse_start();
    repeat (100) @(negedge clk);
    ready = 1'b1;
    wait_done();
    repeat (20) @(negedge clk);

    pulse_start();
    repeat (32 * CHIP + 50 * CHIP) @(negedge clk);
    test_en = 1'b0;
    repeat (20) @(negedge clk);
    test_en = 1'b1;
    repeat (4) @(negedge clk);
    pulse_start();
    wait_done();
    repeat (4) @(negedge clk);

    // reset again in the burst with test_en high, then a start
    pulse_start();
    repeat (32 * CHIP + 10 * CHIP) @(negedge clk);
    rst_n = 1'b0;
    #1 check("reset", {inject, done, sout, strobe} === 4'b0, "outputs 1 ns into a reset in the burst",
             "0000", $sformatf("%b", {inject, done, sout, strobe}));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    pulse_start();
    repeat (32 * CHIP + 20 * CHIP) @(negedge clk);

    check_value("reset", "clock cycles with an unknown or floating output", 0, unknown_cycles);
    check_value("reset", "output changes to an unknown or floating value", 0, unknown_changes);
    if (unknown_cycles != 0 || unknown_changes != 0)
      $display("info reset: first unknown output %s", first_unknown);
    check("reset", cycles >= 500, "clock cycles watched", "at least 500", $sformatf("%0d", cycles));
    $display("info reset: %0d clock cycles watched", cycles);

    report("reset");
    $display("end of tests");
    $finish;
  end

endmodule
