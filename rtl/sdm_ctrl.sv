module sdm_ctrl #(
    parameter int unsigned RUN_LENGTH = 25,
    parameter logic [4:0] TRIM_RESET = 5'd15,
    parameter int unsigned WAKE_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_we,
    input  logic [4:0] trim_data,
    output logic [4:0] code,
    input  logic       pd_we,
    input  logic       pd_data,
    output logic       pd,
    input  logic       bs,
    output logic       bit_out,
    output logic       overload
);

  localparam int unsigned RUN_WIDTH = $clog2(RUN_LENGTH + 1);
  localparam int unsigned WAKE_WIDTH = $clog2(WAKE_CYCLES + 1);

  logic [RUN_WIDTH-1:0] run, run_next;
  logic                 run_full;
  logic [WAKE_WIDTH-1:0] wake;
  logic                 hold;

  // trim register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= TRIM_RESET;
    else if (trim_we) code <= trim_data;
  end

  // power-down register, off from reset until firmware starts a conversion
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pd <= 1'b1;
    else if (pd_we) pd <= pd_data;
  end

  // wake-up window
  // The bitstream is frozen while pd is high and not yet settled for WAKE_CYCLES after it falls,
  // so the run counter and the flag hold until then.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) wake <= WAKE_WIDTH'(WAKE_CYCLES);
    else if (pd) wake <= WAKE_WIDTH'(WAKE_CYCLES);
    else if (wake != '0) wake <= wake - WAKE_WIDTH'(1);
  end

  assign hold = pd || wake != '0;

  // bitstream register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) bit_out <= 1'b0;
    else bit_out <= bs;
  end

  // run of equal bits, counting the new bit
  // run is 0 only after reset or a hold, so the first bit starts a run of one whatever its value.
  always_comb begin
    if (run != '0 && bs != bit_out) run_next = RUN_WIDTH'(1);
    else if (run == RUN_WIDTH'(RUN_LENGTH)) run_next = run;
    else run_next = run + RUN_WIDTH'(1);
  end

  assign run_full = !hold && (run_next == RUN_WIDTH'(RUN_LENGTH));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) run <= '0;
    else if (hold) run <= '0;
    else run <= run_next;
  end

  // sticky overload flag
  // A trim write clears it, but a run that is still at RUN_LENGTH sets it again in the same cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) overload <= 1'b0;
    else overload <= run_full | (overload & ~trim_we);
  end

endmodule
