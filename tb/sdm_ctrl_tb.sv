`timescale 1ns / 1ps

module sdm_ctrl_tb;

  localparam int RUN_LENGTH = 25;
  localparam int TRIM_RESET = 15;
  localparam int WAKE_CYCLES = 64;
  localparam int PD_CYCLES = 1000;
  localparam realtime PERIOD = 1000ns;
  localparam int SETTLE_CYCLES = 512;
  localparam int WINDOW_CYCLES = 4096;
  localparam int STICKY_CYCLES = 1024;
  localparam real DENSITY_TOLERANCE = 0.01;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic trim_we = 1'b0;
  logic [4:0] trim_data = '0;
  logic [4:0] code;
  logic pd_we = 1'b0;
  logic pd_data = 1'b0;
  logic pd;
  logic bs, bit_out, overload;

  real xin = 0.0;
  logic model_bs;
  logic drive_pattern = 1'b0;
  logic pattern_bit = 1'b0;
  logic live_bs;
  logic frozen_bs = 1'b0;

  int failures = 0;
  int cycles = 0;

  always #(PERIOD / 2) clk = ~clk;

  // the macro's clock is gated in power-down, so its retimer holds the last bit
  assign live_bs = drive_pattern ? pattern_bit : model_bs;
  assign bs = pd ? frozen_bs : live_bs;

  always @(posedge pd) frozen_bs = live_bs;

  sdm_model model (.clk(clk), .xin(xin), .code(code), .bs(model_bs));

  sdm_ctrl dut (
      .clk(clk), .rst_n(rst_n), .trim_we(trim_we), .trim_data(trim_data),
      .code(code), .pd_we(pd_we), .pd_data(pd_data), .pd(pd),
      .bs(bs), .bit_out(bit_out), .overload(overload)
  );

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("FAIL cycle %0d: %s", cycles, what);
    end
  endtask

  // reference of the flag
  // It keeps the last RUN_LENGTH sampled bits and is compared after every rising edge. Bits
  // sampled in power-down and in the WAKE_CYCLES edges after it count for nothing.
  logic [RUN_LENGTH-1:0] history = '0;
  logic expected_pd = 1'b1;
  int awake = 0;
  int sampled = 0;
  logic expected_bit = 1'b0;
  logic expected_overload = 1'b0;
  int run = 0;
  int longest_run = 0;
  int ones = 0;
  real density_unused;

  always @(posedge clk) begin
    logic all_equal;
    cycles++;
    if (!rst_n) begin
      history = '0;
      sampled = 0;
      expected_bit = 1'b0;
      expected_overload = 1'b0;
      expected_pd = 1'b1;
      awake = 0;
    end else if (expected_pd || awake < WAKE_CYCLES) begin
      awake = expected_pd ? 0 : awake + 1;
      history = '0;
      sampled = 0;
      expected_overload = expected_overload && !trim_we;
      expected_bit = bs;
      if (pd_we) expected_pd = pd_data;
    end else begin
      if (pd_we) expected_pd = pd_data;
      run = (sampled > 0 && bs == expected_bit) ? run + 1 : 1;
      if (run > longest_run) longest_run = run;
      if (bs) ones++;
      history = {history[RUN_LENGTH-2:0], bs};
      sampled++;
      all_equal = (history == '0) || (history == '1);
      expected_overload = (sampled >= RUN_LENGTH && all_equal) || (expected_overload && !trim_we);
      expected_bit = bs;
    end
    #1ns;
    check(bit_out === expected_bit, $sformatf("bit_out %b, expected %b", bit_out, expected_bit));
    check(overload === expected_overload,
          $sformatf("overload %b, expected %b", overload, expected_overload));
    check(pd === expected_pd, $sformatf("pd %b, expected %b", pd, expected_pd));
  end

  // bench steps, driven at the falling edge like the macro's bs
  task automatic idle(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic write_trim(input logic [4:0] value);
    @(negedge clk);
    trim_we = 1'b1;
    trim_data = value;
    @(negedge clk);
    trim_we = 1'b0;
    trim_data = ~value;
  endtask

  // the flag just after the next rising edge
  task automatic flag_at_edge(input logic value, input string what);
    @(posedge clk);
    #2ns;
    check(overload === value, what);
  endtask

  task automatic write_pd(input logic value);
    @(negedge clk);
    pd_we = 1'b1;
    pd_data = value;
    @(negedge clk);
    pd_we = 1'b0;
    pd_data = ~value;
  endtask

  task automatic drive_bits(input logic value, input int count);
    repeat (count) begin
      @(negedge clk);
      pattern_bit = value;
    end
  endtask

  task automatic run_model(input real level, input int count, output int longest, output real density);
    @(negedge clk);
    xin = level;
    longest_run = 0;
    ones = 0;
    idle(count);
    longest = longest_run;
    density = real'(ones) / real'(count);
  endtask

  // reset values
  task automatic test_reset;
    idle(3);
    check(code === 5'(TRIM_RESET), $sformatf("code %0d in reset", code));
    check(pd === 1'b1, "pd low in reset");
    check(bit_out === 1'b0 && overload === 1'b0, "bit_out or overload set in reset");
    @(negedge clk);
    rst_n = 1'b1;
    #1ns;
    check(code === 5'(TRIM_RESET), $sformatf("code %0d after reset", code));
    idle(2);
    check(pd === 1'b1, "pd low after reset without a write");
  endtask

  // the macro turned on, and the flag idle until the loop has woken
  task automatic power_up;
    write_pd(1'b0);
    #1ns;
    check(pd === 1'b0, "pd high after writing 0");
    idle(WAKE_CYCLES + 2);
  endtask

  // trim writes and reads
  task automatic test_trim;
    for (int value = 0; value < 32; value++) begin
      write_trim(5'(value));
      check(code === 5'(value), $sformatf("code %0d after writing %0d", code, value));
      idle(2);
      check(code === 5'(value), $sformatf("code %0d changed without a write (%0d)", code, value));
    end
    write_trim(5'(TRIM_RESET));
  endtask

  // run length at and one short of RUN_LENGTH, both levels
  task automatic test_run_boundary;
    @(negedge clk);
    drive_pattern = 1'b1;
    for (int i = 0; i < RUN_LENGTH; i++) begin
      @(negedge clk);
      pattern_bit = i[0];
    end
    write_trim(5'(TRIM_RESET));

    for (int level = 0; level < 2; level++) begin
      drive_bits(~level[0], 2);
      drive_bits(level[0], RUN_LENGTH - 1);
      drive_bits(~level[0], 1);
      flag_at_edge(1'b0, $sformatf("overload after %0d equal bits of %0d", RUN_LENGTH - 1, level));

      drive_bits(level[0], RUN_LENGTH);
      flag_at_edge(1'b1, $sformatf("no overload after %0d equal bits of %0d", RUN_LENGTH, level));

      drive_bits(~level[0], 3);
      idle(2);
      check(overload === 1'b1, "overload not sticky");
      write_trim(code);
      #2ns;
      check(overload === 1'b0, "overload not cleared by a trim write");
    end

    // a write during the run does not hide it
    drive_bits(1'b1, RUN_LENGTH + 4);
    write_trim(code);
    #2ns;
    check(overload === 1'b1, "overload cleared while the run lasts");
    drive_bits(1'b0, 1);
    write_trim(code);
    #2ns;
    check(overload === 1'b0, "overload not cleared after the run");

    @(negedge clk);
    drive_pattern = 1'b0;
  endtask

  // power-down and wake-up around a frozen bitstream
  task automatic test_power_down;
    @(negedge clk);
    drive_pattern = 1'b1;
    drive_bits(1'b0, 2);

    // a flag set before pd holds through it
    drive_bits(1'b1, RUN_LENGTH);
    flag_at_edge(1'b1, "no overload before power-down");
    write_pd(1'b1);
    #1ns;
    check(pd === 1'b1, "pd low after writing 1");
    idle(PD_CYCLES);
    check(overload === 1'b1, "overload lost in power-down");

    // trim writes land in power-down, and a frozen bitstream never sets the flag
    write_trim(5'd3);
    #2ns;
    check(code === 5'd3 && overload === 1'b0, "trim write in power-down not taken");
    idle(PD_CYCLES);
    check(overload === 1'b0, "frozen bitstream set overload in power-down");
    write_trim(5'(TRIM_RESET));

    // the wake-up window, then the flag works again
    write_pd(1'b0);
    drive_bits(1'b1, WAKE_CYCLES - 2);
    flag_at_edge(1'b0, "overload set while the loop wakes");
    drive_bits(1'b1, RUN_LENGTH);
    flag_at_edge(1'b0, "overload set by bits of the wake-up window");
    drive_bits(1'b1, 1);
    flag_at_edge(1'b1, "no overload after the wake-up window");

    // a flag held through a pulse of one cycle and its wake-up window
    @(negedge clk);
    pd_we = 1'b1;
    pd_data = 1'b1;
    @(negedge clk);
    pd_data = 1'b0;
    @(negedge clk);
    pd_we = 1'b0;
    drive_bits(1'b0, WAKE_CYCLES);
    check(overload === 1'b1, "overload lost in a short power-down");
    write_trim(code);
    #2ns;
    check(overload === 1'b0, "overload not cleared after a short power-down");
    drive_bits(1'b0, RUN_LENGTH + 8);
    flag_at_edge(1'b1, "no overload after a short power-down");
    drive_bits(1'b1, 1);
    write_trim(code);
    #2ns;
    check(overload === 1'b0, "overload not cleared after the run");

    @(negedge clk);
    drive_pattern = 1'b0;
  endtask

  // the model at a DC input, from settled at zero
  task automatic dc_window(input real level, output int longest);
    int settle_longest;
    real density;
    run_model(0.0, SETTLE_CYCLES, settle_longest, density);
    write_trim(code);
    run_model(level, WINDOW_CYCLES, longest, density);

    // the density shows a live model of the right sign, so it is judged only where the loop is linear
    if (level >= -0.8 && level <= 0.8) begin
      check(density > (1.0 + level) / 2.0 - DENSITY_TOLERANCE && density < (1.0 + level) / 2.0 + DENSITY_TOLERANCE,
            $sformatf("model density %.4f at xin %.2f", density, level));
    end
  endtask

  task automatic test_model;
    int longest;
    real levels[4] = '{0.8, 0.85, 0.9, 0.95};

    foreach (levels[i]) begin
      dc_window(levels[i], longest);
      $display("longest run of equal bits at xin %.2f: %0d", levels[i], longest);
      if (levels[i] <= 0.8) check(overload === 1'b0, $sformatf("overload at xin %.2f", levels[i]));
    end
    dc_window(-0.8, longest);
    $display("longest run of equal bits at xin -0.80: %0d", longest);
    check(overload === 1'b0, "overload at xin -0.80");

    for (int sign = 1; sign >= -1; sign -= 2) begin
      real level = 0.96 * real'(sign);
      dc_window(level, longest);
      $display("longest run of equal bits at xin %.2f: %0d", level, longest);
      check(overload === 1'b1, $sformatf("no overload at xin %.2f", level));

      run_model(0.0, STICKY_CYCLES, longest, density_unused);
      check(overload === 1'b1, "overload not sticky after the input returned to zero");
      write_trim(code);
      run_model(0.0, STICKY_CYCLES, longest, density_unused);
      check(overload === 1'b0, "overload not cleared by a trim write at zero input");
    end
  endtask

  initial begin
    if ($test$plusargs("params")) $display("model parameters from +params");
    test_reset();
    power_up();
    test_trim();
    test_run_boundary();
    test_model();
    test_power_down();
    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // watchdog
  initial begin
    #(PERIOD * 100000);
    $display("error: bench did not finish within 100000 cycles");
    $fatal(1);
  end

endmodule
