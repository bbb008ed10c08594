`timescale 1ns / 1ps

// Enable, power-good and trim control of the regulator, clocked by the radio's 32.768 kHz
// always-on clock. en follows en_req through two flops, and ready rises once the analog pgood,
// also taken through two flops, has stayed high for WAKE_CYCLES clocks with en high; it falls on
// the edge where either of them is seen low, and the count starts again. mode is mode_req gated
// by ready, and the trim word holds 8 from reset until the first write, which is the only one kept.
module ldo_ctrl #(
    // 10 clocks (305 us) outlast the slowest wake-up of the enable bench (279 us, slow corner at
    // 85 C, schematic with the extracted bandgap core), so the count alone covers a wake-up
    parameter int WAKE_CYCLES = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_req,
    input  logic       mode_req,
    input  logic       trim_we,
    input  logic [3:0] trim_d,
    input  logic       pgood,
    output logic       en,
    output logic       mode,
    output logic [3:0] trim,
    output logic       ready
);

  localparam int COUNT_BITS = (WAKE_CYCLES > 2) ? $clog2(WAKE_CYCLES) : 1;
  localparam logic [3:0] TRIM_RESET = 4'd8;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] en_sync;
  logic [1:0] pgood_sync;
  logic       awake;
  logic [COUNT_BITS-1:0] count;
  logic       ready_q;
  logic       trim_written;

  // reset synchroniser
  // rst_n asserts at once but is released two clock edges later, so that every register
  // leaves reset on the same edge and away from its recovery window.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // input synchronisers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      en_sync    <= 2'b00;
      pgood_sync <= 2'b00;
    end else begin
      en_sync    <= {en_sync[0], en_req};
      pgood_sync <= {pgood_sync[0], pgood};
    end

  assign en    = en_sync[1];
  assign awake = en & pgood_sync[1];

  // wake-up count
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count   <= '0;
      ready_q <= 1'b0;
    end else if (!awake) begin
      count   <= '0;
      ready_q <= 1'b0;
    end else if (count == COUNT_BITS'(WAKE_CYCLES - 1)) begin
      ready_q <= 1'b1;
    end else begin
      count <= count + 1'b1;
    end

  // ready_q lags awake by one clock when it falls, so it is gated here to drop on the same edge.
  assign ready = ready_q & awake;
  assign mode  = mode_req & ready;

  // trim word, written once
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trim         <= TRIM_RESET;
      trim_written <= 1'b0;
    end else if (trim_we && !trim_written) begin
      trim         <= trim_d;
      trim_written <= 1'b1;
    end

endmodule
