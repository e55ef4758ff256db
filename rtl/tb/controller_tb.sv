`timescale 1ns / 1ps

// Icarus binds a string parameter of an instance to a literal only, so the model's parameter file
// comes in as a macro. scripts/logic.py gives it the file that the block benches write in the same
// signoff run; the stored default serves a run by hand
`ifndef RECEIVER_PARAMETERS
`define RECEIVER_PARAMETERS "model/parameters_tt.txt"
`endif

module controller_tb #(
    parameter int SEED = 1
);

  import checks::*;

  localparam real PERIOD = 62.5;
  localparam int CHIP = 16;
  localparam int CHIPS = 254;
  localparam int BITS = 127;
  localparam int SETTLE = 32 * CHIP;
  localparam int TEST_DELAY = 12;

  // idle time after every run, so the AC-coupled chain returns to rest before the next start
  localparam int GAP = 64 * CHIP;

  // bounds, in clock cycles
  localparam int POWER_UP_LIMIT = 32000;
  localparam int DONE_LIMIT = 64;
  localparam longint EDGE_LIMIT = 600000;

  // the ideal chain of the sample point test, 5.16 cycles
  localparam real IDEAL_DELAY = 5.16 * PERIOD;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test_en = 1'b0;
  logic start = 1'b0;
  logic [4:0] delay = 5'(TEST_DELAY);
  logic power_on = 1'b0;
  logic rf_on = 1'b0;
  real rf_dbm = -40.0;

  logic inject, done, sout, strobe;
  logic receiver_dout, receiver_ready;
  real comparator_in;

  // bench-side paths between the model and the controller
  logic error_mask = 1'b0;
  logic ready_blocked = 1'b0;
  logic ideal = 1'b0;
  logic ideal_dout = 1'b0;
  logic dout_in, ready_in;

  assign dout_in = (ideal ? ideal_dout : receiver_dout) ^ error_mask;
  assign ready_in = receiver_ready & ~ready_blocked;

  always @(inject) ideal_dout <= #(IDEAL_DELAY) inject;

  // 5 ns steps in place of the model's 2 ns keep the 46 runs within the bench's minute;
  // the shortest time constant of the chain, about 18 ns, is more than three steps long
  receiver_model #(
      .PARAMETERS(`RECEIVER_PARAMETERS),
      .SEED(SEED),
      .NOISE(1),
      .STEP_NS(5.0)
  ) receiver (
      .rf_dbm(rf_dbm),
      .rf_on(rf_on),
      .power_on(power_on),
      .test_en(test_en),
      .inject(inject),
      .dout(receiver_dout),
      .ready(receiver_ready),
      .comparator_in(comparator_in)
  );

  controller dut (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .start(start),
      .ready(ready_in),
      .delay(delay),
      .dout(dout_in),
      .inject(inject),
      .done(done),
      .sout(sout),
      .strobe(strobe)
  );

  always #(PERIOD / 2) clk = ~clk;

  // dout and ready as the controller's first flops take them, read at the next falling edge
  longint edges = 0;
  logic dout_at_edge, dut_ready_at_edge;

  always @(posedge clk) begin
    edges <= edges + 1;
    dout_at_edge <= dout_in;
    dut_ready_at_edge <= ready_in;
  end

  always @(negedge clk) begin
    if (edges > EDGE_LIMIT) begin
      $display("FAIL watchdog: clock cycles: expected at most %0d, seen %0d", EDGE_LIMIT, edges);
      $fatal(1, "watchdog");
    end
  end

  realtime ready_rise = -1.0;
  realtime first_chip_time = -1.0;

  always @(posedge receiver_ready) ready_rise = $realtime;
  always @(posedge inject) if (first_chip_time < 0.0) first_chip_time = $realtime;

  // reference chips: prbs-7 by its recurrence (taps 7 and 6, seed all ones), a one sent high then low
  bit reference[CHIPS];

  initial begin
    bit prbs[BITS];
    for (int n = 0; n < BITS; n++) prbs[n] = n < 7 ? 1'b1 : prbs[n-7] ^ prbs[n-6];
    for (int n = 0; n < BITS; n++) begin
      reference[2*n]   = prbs[n];
      reference[2*n+1] = ~prbs[n];
    end
  end

  // what the last run saw
  bit flip[CHIPS];
  int preload = -1;
  int read_count;
  string read_bits;
  int bench_count;
  int strobes;
  realtime start_time;

  task automatic clear_flips();
    foreach (flip[k]) flip[k] = 1'b0;
  endtask

  function automatic string bits8(input int value);
    return $sformatf("%08b", value[7:0]);
  endfunction

  // one run: start, follow the chips on inject, sample dout as the controller does, read the count;
  // drop_chip drops test_en in the first high chip from that one and returns, drop_bit does the same
  // in the read-out, and every return is at a falling clock edge
  // the first chip must come 32 chips and one to two cycles after ready is seen high
  task automatic check_first_chip(input string what, input real since);
    check("ready_late",
          first_chip_time - since > SETTLE * PERIOD && first_chip_time - since <= (SETTLE + 2) * PERIOD,
          what, $sformatf("%0.1f to %0.1f", SETTLE * PERIOD, (SETTLE + 2) * PERIOD),
          $sformatf("%0.1f", first_chip_time - since));
  endtask

  // outputs low a clock after test_en has fallen, idle with start high, then test_en back and a gap
  task automatic check_dropped(input string where, input int cycles);
    @(negedge clk);
    check("test_en_drop", {inject, done, sout, strobe} === 4'b0,
          {"inject, done, sout and strobe a clock after test_en falls in ", where}, "0000",
          $sformatf("%b", {inject, done, sout, strobe}));
    hold_idle("test_en_drop", cycles);
    test_en = 1'b1;
    repeat (GAP) @(negedge clk);
  endtask

  task automatic run(input string test, input int sample_delay, input int drop_chip = -1,
                     input int drop_bit = -1);
    longint start_edge, ready_edge, first_edge;
    int cycles, early_high, wrong_chips, first_wrong, last_wrong, late_high, misplaced;
    int unknown_bits, sample_index;
    bit seen[CHIPS];
    bit was_ready, done_seen, done_held;

    delay = 5'(sample_delay);
    error_mask = 1'b0;
    strobes = 0;
    read_count = -1;
    read_bits = "";
    bench_count = -1;

    @(negedge clk) start = 1'b1;
    start_edge = edges + 1;
    start_time = $realtime + PERIOD / 2;
    first_chip_time = -1.0;
    was_ready = dut_ready_at_edge === 1'b1;
    ready_edge = 0;
    @(negedge clk) start = 1'b0;

    // settling: the first chip is due 512 cycles after the edge that takes start, or 513 after the
    // first edge that sees ready high, whichever is later
    first_edge = -1;
    early_high = 0;
    for (cycles = 0; cycles < POWER_UP_LIMIT + SETTLE; cycles++) begin
      if (dut_ready_at_edge === 1'b1 && !was_ready) ready_edge = edges;
      was_ready = dut_ready_at_edge === 1'b1;
      if (was_ready && edges == (start_edge + SETTLE > ready_edge + SETTLE + 1 ?
                                 start_edge + SETTLE : ready_edge + SETTLE + 1)) begin
        first_edge = edges;
        break;
      end
      if (inject !== 1'b0) early_high++;
      if (strobe === 1'b1) strobes++;
      @(negedge clk);
    end
    check_value(test, "cycles with inject not low before the first chip is due", 0, early_high);
    if (first_edge < 0) begin
      check(test, 1'b0, "first chip", "due", "never");
      return;
    end

    // chips, samples and strobes
    wrong_chips = 0;
    first_wrong = -1;
    last_wrong = -1;
    late_high = 0;
    misplaced = 0;
    done_seen = 1'b0;
    for (int i = 0; i <= CHIPS * CHIP + DONE_LIMIT; i++) begin
      if (i < CHIPS * CHIP) begin
        if (i % CHIP == 0) error_mask = flip[i/CHIP];
        if (inject !== reference[i/CHIP] && last_wrong != i / CHIP) begin
          if (first_wrong < 0) first_wrong = i / CHIP;
          last_wrong = i / CHIP;
          wrong_chips++;
        end
      end else begin
        error_mask = 1'b0;
        if (inject !== 1'b0) late_high++;
      end

      sample_index = (i - sample_delay) / CHIP;
      if (i >= sample_delay && (i - sample_delay) % CHIP == 0 && sample_index < CHIPS)
        seen[sample_index] = dout_at_edge === 1'b1;

      if (strobe === 1'b1) begin
        strobes++;
        if (i < sample_delay + 2 || (i - sample_delay - 2) % CHIP != 0) misplaced++;
      end

      if (preload >= 0 && i == 0) dut.error_count = 8'(preload);

      if (drop_chip >= 0 && i >= drop_chip * CHIP && i % CHIP == CHIP / 2 && reference[i/CHIP]) begin
        error_mask = 1'b0;
        test_en = 1'b0;
        return;
      end

      if (done === 1'b1) begin
        done_seen = 1'b1;
        break;
      end
      @(negedge clk);
    end
    error_mask = 1'b0;

    check("chips", wrong_chips == 0, $sformatf("%s: chips on inject against the reference", test),
          "254 right", $sformatf("%0d wrong, the first at chip %0d", wrong_chips, first_wrong));
    check_value("chips", $sformatf("%s: cycles with inject high after the last chip", test), 0, late_high);
    check(test, done_seen, "done after the last chip", "1", $sformatf("%b", done));
    check_value(test, "sample strobes", CHIPS, strobes);
    check_value(test, "strobes off the sample point", 0, misplaced);
    if (!done_seen) return;

    // the bench's own count from its own samples
    bench_count = 0;
    for (int b = 0; b < BITS; b++)
      if (seen[2*b] != reference[2*b] || seen[2*b+1] != reference[2*b+1]) bench_count++;
    if (preload >= 0) bench_count += preload;
    if (bench_count > 255) bench_count = 255;

    // read-out, one bit at each of eight clock edges from the rise of done
    read_count = 0;
    unknown_bits = 0;
    done_held = 1'b1;
    for (int b = 0; b < 8; b++) begin
      if (done !== 1'b1) done_held = 1'b0;
      if (sout !== 1'b0 && sout !== 1'b1) unknown_bits++;
      read_bits = {read_bits, $sformatf("%b", sout)};
      read_count = (read_count << 1) | (sout === 1'b1);
      if (drop_bit == b) begin
        test_en = 1'b0;
        return;
      end
      @(negedge clk);
    end
    if (unknown_bits != 0) read_count = -1;

    check(test, done_held && done === 1'b1, "done through the read-out", "1", "0");
    check(test, sout === 1'b0, "sout after the read-out", "0", $sformatf("%b", sout));
    check(test, read_bits == bits8(bench_count), "count on sout against the bench's samples",
          bits8(bench_count), read_bits);

    repeat (GAP) @(negedge clk);
  endtask

  // test_en low: every output low at each clock for the given cycles, with start held high
  task automatic hold_idle(input string test, input int cycles);
    int busy = 0;
    start = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      if ({inject, done, sout, strobe} !== 4'b0) busy++;
    end
    start = 1'b0;
    check_value(test, $sformatf("cycles of %0d with an output not low while test_en is low", cycles),
                0, busy);
  endtask

  int window_low, window_high, windows;
  int sweep_count[32];
  string counts;
  realtime ready_return;

  initial begin
    // reset, then power-up with start applied 20 us after the supply
    repeat (2) @(negedge clk);
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    test_en = 1'b1;
    repeat (4) @(negedge clk);
    power_on = 1'b1;
    repeat (320) @(negedge clk);

    check("ready_late", receiver_ready === 1'b0, "ready when start is applied", "0",
          $sformatf("%b", receiver_ready));
    run("ready_late", TEST_DELAY);
    check("ready_late", ready_rise > start_time, "ready rise (ns)", $sformatf("after start at %0.1f", start_time),
          $sformatf("%0.1f", ready_rise));
    check_first_chip("first chip after ready (ns)", ready_rise);
    check_value("ready_late", "count read out", 0, read_count);
    $display("info ready_late: first chip %0.4f us after ready, %0.4f us after start",
             (first_chip_time - ready_rise) / 1000.0, (first_chip_time - start_time) / 1000.0);

    // clean run
    run("clean", TEST_DELAY);
    check_value("clean", "count read out", 0, read_count);
    check_value("clean", "bits compared", BITS, strobes / 2);
    $display("info clean: count %0d, %0d strobes", read_count, strobes);

    // ready dropping for four cycles while settling starts the wait over
    fork
      run("ready_late", TEST_DELAY);
      begin
        repeat (2 + 20 * CHIP) @(negedge clk);
        ready_blocked = 1'b1;
        repeat (4) @(negedge clk);
        ready_blocked = 1'b0;
        ready_return = $realtime;
      end
    join
    check_first_chip("first chip after ready returns (ns)", ready_return);
    check_value("ready_late", "count after ready returns", 0, read_count);

    // one wrong chip in each of two bits, and both chips of a third
    flip[10] = 1'b1;
    flip[21] = 1'b1;
    flip[40] = 1'b1;
    flip[41] = 1'b1;
    run("forced_errors", TEST_DELAY);
    check_value("forced_errors", "count with three bits forced wrong", 3, read_count);
    clear_flips();

    foreach (flip[k]) flip[k] = 1'b1;
    run("forced_errors", TEST_DELAY);
    check_value("forced_errors", "count with every chip forced wrong", BITS, read_count);

    // saturation needs more errors than a run has bits, so the count is preloaded
    preload = 200;
    run("forced_errors", TEST_DELAY);
    check_value("forced_errors", "count from 200 with every chip forced wrong", 255, read_count);
    preload = -1;
    clear_flips();

    // read-out of 75 (01001011), the first chip of even bits and the second of odd bits wrong
    for (int b = 0; b < 75; b++) flip[2*b + b % 2] = 1'b1;
    run("readout", TEST_DELAY);
    check("readout", read_bits == bits8(75), "sout after done, msb first", bits8(75), read_bits);
    clear_flips();

    // test_en falling in the burst, in the read-out, and a clean run after
    run("test_en_drop", TEST_DELAY, 100);
    check_dropped("the burst", 600);

    foreach (flip[k]) flip[k] = 1'b1;
    run("test_en_drop", TEST_DELAY, -1, 2);
    clear_flips();
    check("test_en_drop", read_bits == "011", "sout up to the drop", "011", read_bits);
    check_dropped("the read-out", 32);

    run("test_en_drop", TEST_DELAY);
    check_value("test_en_drop", "count of the run after test_en returns", 0, read_count);

    // every sample delay
    counts = "";
    for (int d = 0; d < 32; d++) begin
      run("delay_sweep", d);
      sweep_count[d] = read_count;
      counts = {counts, $sformatf(" %0d", read_count)};
    end
    window_low = -1;
    window_high = -1;
    windows = 0;
    for (int d = 0; d < 32; d++) begin
      if (sweep_count[d] == 0 && (d == 0 || sweep_count[d-1] != 0)) begin
        windows++;
        if (window_low < 0) window_low = d;
      end
      if (sweep_count[d] == 0 && window_low >= 0 && windows == 1) window_high = d;
    end
    $display("info delay_sweep: counts by delay 0 to 31:%s", counts);
    if (windows == 1)
      $display("info delay_sweep: window of delays %0d to %0d", window_low, window_high);
    check_value("delay_sweep", "windows of delays with no error", 1, windows);
    check("delay_sweep", windows == 1 && window_low <= TEST_DELAY && window_high >= TEST_DELAY,
          "window holds the test delay", $sformatf("%0d", TEST_DELAY),
          $sformatf("%0d to %0d", window_low, window_high));
    check("delay_sweep", sweep_count[0] > 0 && sweep_count[31] > 0, "delays 0 and 31 fail",
          "counts above 0", $sformatf("%0d and %0d", sweep_count[0], sweep_count[31]));

    // sample point against an ideal chain of 5.16 cycles, which delays 6 to 21 cover
    ideal = 1'b1;
    run("sample_point", 5);
    check_value("sample_point", "count at delay 5", BITS, read_count);
    run("sample_point", 6);
    check_value("sample_point", "count at delay 6", 0, read_count);
    run("sample_point", 21);
    check_value("sample_point", "count at delay 21", 0, read_count);
    run("sample_point", 22);
    check_value("sample_point", "count at delay 22", BITS, read_count);
    ideal = 1'b0;

    report("ready_late");
    report("clean");
    report("chips");
    report("forced_errors");
    report("readout");
    report("test_en_drop");
    report("delay_sweep");
    report("sample_point");
    $display("end of tests");
    $finish;
  end

endmodule
