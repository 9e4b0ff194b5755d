`timescale 1ns / 1ps

module sdm_ctrl_reset_tb;

  localparam int CYCLES = 200;

  logic clk = 1'b0;
  logic rst_n;
  logic trim_we;
  logic [4:0] trim_data;
  logic pd_we, pd_data;
  logic bs;
  logic [4:0] code;
  logic pd, bit_out, overload;
  logic [15:0] lfsr = 16'hace1;

  // every output bit that was ever unknown once reset was asserted
  logic [7:0] unknown = '0;

  sdm_ctrl dut (
      .clk(clk), .rst_n(rst_n), .trim_we(trim_we), .trim_data(trim_data),
      .code(code), .pd_we(pd_we), .pd_data(pd_data), .pd(pd),
      .bs(bs), .bit_out(bit_out), .overload(overload)
  );

  task automatic sample_outputs;
    logic [7:0] outputs;
    outputs = {code, pd, bit_out, overload};
    for (int i = 0; i < 8; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  // inputs are unknown until reset is released, to show that reset alone sets the state
  initial begin
    rst_n = 1'bx;
    trim_we = 1'bx;
    trim_data = 'x;
    pd_we = 1'bx;
    pd_data = 1'bx;
    bs = 1'bx;
    #10ns rst_n = 1'b0;
    #10ns sample_outputs();

    repeat (3) begin
      #500ns clk = 1'b1;
      #1ns sample_outputs();
      #499ns clk = 1'b0;
      #1ns sample_outputs();
    end

    trim_we = 1'b0;
    trim_data = '0;
    pd_we = 1'b0;
    pd_data = 1'b0;
    bs = 1'b0;
    #1ns rst_n = 1'b1;
    #1ns sample_outputs();

    repeat (CYCLES) begin
      #498ns clk = 1'b1;
      #1ns sample_outputs();
      #499ns clk = 1'b0;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      bs = lfsr[0];
      trim_we = (lfsr[7:4] == 4'd0);
      trim_data = lfsr[12:8];
      pd_we = (lfsr[11:8] == 4'd5);
      pd_data = lfsr[3];
      #2ns sample_outputs();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
