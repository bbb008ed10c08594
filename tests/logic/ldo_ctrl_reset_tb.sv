`timescale 1ns / 1ps

// Reset test: ldo_ctrl starts with every register unknown and must leave reset fully known
module ldo_ctrl_reset_tb;

  localparam realtime CLOCK_PERIOD = 30517.578ns;
  localparam int      OUTPUT_BITS = 7;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en_req = 1'b1;
  logic       mode_req = 1'b1;
  logic       trim_we = 1'b0;
  logic [3:0] trim_d = 4'b0101;
  logic       pgood = 1'b1;

  logic       en, mode, ready;
  logic [3:0] trim;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int         unknown_before_reset;

  ldo_ctrl dut (
      .clk, .rst_n, .en_req, .mode_req, .trim_we, .trim_d, .pgood,
      .en, .mode, .trim, .ready
  );

  assign outputs = {en, mode, trim, ready};

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // An output bit counts once if it is unknown at any sample after reset is applied.
  task automatic sample;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
  endtask

  initial begin
    // a few clocks with no reset, to show the state is unknown to begin with
    repeat (3) @(posedge clk);
    #1;
    unknown_before_reset = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_before_reset++;
    $display("unknown before reset: %0d of %0d output bits (%b)", unknown_before_reset, OUTPUT_BITS, outputs);

    // reset in the middle of a clock period, held for two clocks
    #(CLOCK_PERIOD / 4);
    rst_n = 1'b0;
    #1;
    sample();
    repeat (2) begin
      @(posedge clk);
      #1;
      sample();
    end
    rst_n = 1'b1;

    // 20 clocks with the inputs held, long enough for the wake-up count to finish
    repeat (20) begin
      @(posedge clk);
      #1;
      sample();
      @(negedge clk);
      sample();
    end
    trim_we = 1'b1;
    @(posedge clk);
    #1;
    trim_we = 1'b0;
    sample();

    $display("outputs after reset: en %b mode %b trim %b ready %b", en, mode, trim, ready);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset test finished");
    $finish;
  end

endmodule
