`timescale 1ns / 1ps

module testmode_controller_tb;

  localparam real PERIOD = 62.5;
  localparam int CHIP = 16;
  localparam int CHIPS = 254;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic start = 1'b0;
  logic ready = 1'b0;
  logic [4:0] delay = 5'd8;
  logic dout;
  logic inject, done, sout, strobe;

  // chain model: transport delay, optional inversion and chip faults
  real chain_ns = 5 * PERIOD + 10.0;
  logic invert = 1'b0;
  logic chain = 1'b0;
  bit flip[256];
  logic sent;

  controller dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  assign sent = inject ^ (dut.state == dut.SEND && flip[dut.tx_chip]);
  always @(sent) chain <= #(chain_ns) sent;
  assign dout = chain ^ invert;

  int failures = 0;
  int waited;
  int strobes = 0;
  bit reference[CHIPS];

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // prbs-7 by its recurrence, independent of the lfsr in the design
  initial begin
    bit prbs[127];
    for (int n = 0; n < 127; n++) prbs[n] = n < 7 ? 1'b1 : prbs[n-7] ^ prbs[n-6];
    for (int n = 0; n < 127; n++) begin
      reference[2*n]   = prbs[n];
      reference[2*n+1] = ~prbs[n];
    end
  end

  always @(posedge clk) if (strobe) strobes++;

  // one run: start, follow the chips on inject, read the count on sout
  task automatic run(input int expected_errors, input string name);
    int start_cycle, cycle, readout;
    bit chip_ok = 1'b1;
    strobes = 0;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    // settling: inject stays low for 32 chips less the start cycle
    repeat (32 * CHIP - 1) begin
      @(negedge clk);
      if (inject !== 1'b0) chip_ok = 1'b0;
    end
    check(chip_ok, {name, ": inject idle while settling"});

    for (int k = 0; k < CHIPS; k++) begin
      for (int j = 0; j < CHIP; j++) begin
        @(negedge clk);
        if (inject !== reference[k]) chip_ok = 1'b0;
      end
    end
    check(chip_ok, {name, ": chip sequence"});

    cycle = 0;
    while (done !== 1'b1 && cycle < 64) begin
      @(negedge clk);
      cycle++;
    end
    check(done === 1'b1, {name, ": done"});

    readout = 0;
    for (int i = 0; i < 8; i++) begin
      readout = (readout << 1) | sout;
      @(negedge clk);
    end
    check(sout === 1'b0, {name, ": sout idle after read-out"});
    check(strobes == CHIPS, $sformatf("%s: %0d strobes", name, strobes));
    if (expected_errors < 0)
      check(readout > 0, $sformatf("%s: read %0d errors, expected some", name, readout));
    else
      check(readout == expected_errors,
            $sformatf("%s: read %0d errors, expected %0d", name, readout, expected_errors));
    $display("%s: errors = %0d, strobes = %0d", name, readout, strobes);
  endtask

  initial begin
    repeat (2) @(negedge clk);
    check(inject === 1'b0 && done === 1'b0 && sout === 1'b0 && strobe === 1'b0,
          "outputs known in reset");
    rst_n = 1'b1;
    test_en = 1'b1;
    ready = 1'b1;
    repeat (3) @(negedge clk);

    run(0, "clean");

    invert = 1'b1;
    run(127, "inverted");
    invert = 1'b0;

    // one wrong chip in each of two bits, and both chips of a third
    flip[10] = 1'b1;
    flip[21] = 1'b1;
    flip[40] = 1'b1;
    flip[41] = 1'b1;
    run(3, "three bad bits");
    foreach (flip[i]) flip[i] = 1'b0;

    // earliest and latest delays around a chain of 5.16 cycles
    delay = 5'd6;
    run(0, "delay 6");
    delay = 5'd21;
    run(0, "delay 21");
    delay = 5'd5;
    run(-1, "delay 5");
    delay = 5'd22;
    run(-1, "delay 22");
    delay = 5'd8;

    // saturation: preload the count near full, then every bit fails
    invert = 1'b1;
    fork
      run(255, "saturated");
      begin
        wait (dut.state == dut.SEND);
        @(negedge clk) force dut.error_count = 8'd250;
        @(negedge clk) release dut.error_count;
      end
    join
    invert = 1'b0;

    // start while the bias is not ready: the settling wait begins only once ready rises
    begin
      waited = 0;
      ready = 1'b0;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      repeat (40 * CHIP) begin
        @(negedge clk);
        check(inject === 1'b0, "inject idle while not ready");
      end
      ready = 1'b1;
      while (inject !== 1'b1 && waited < 40 * CHIP) begin
        @(negedge clk);
        waited++;
      end
      check(waited >= 32 * CHIP && waited <= 32 * CHIP + 3,
            $sformatf("first chip %0d cycles after ready, expected 32 chips and the synchroniser", waited));
      wait (done === 1'b1);
      repeat (10) @(negedge clk);
      $display("ready late: first chip %0d cycles after ready", waited);
    end

    // ready dropping while settling restarts the wait
    begin
      waited = 0;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      repeat (20 * CHIP) @(negedge clk);
      ready = 1'b0;
      repeat (4) @(negedge clk);
      ready = 1'b1;
      while (inject !== 1'b1 && waited < 40 * CHIP) begin
        @(negedge clk);
        waited++;
      end
      check(waited >= 32 * CHIP && waited <= 32 * CHIP + 3,
            $sformatf("first chip %0d cycles after ready returned, expected a full wait", waited));
      wait (done === 1'b1);
      repeat (10) @(negedge clk);
    end

    // test mode off holds the controller idle
    test_en = 1'b0;
    @(negedge clk) start = 1'b1;
    repeat (600) begin
      @(negedge clk);
      check(inject === 1'b0 && done === 1'b0, "idle with test_en low");
    end
    start = 1'b0;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
