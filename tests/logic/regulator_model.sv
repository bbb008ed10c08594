`timescale 1ns / 1ps

// Behavioural stand-in for the analog regulator as ldo_ctrl sees it
module regulator_model #(
    parameter realtime WAKE_TIME     = 300us,
    parameter real     TRIM_STEP_PCT = 0.5
) (
    input  logic       en,
    input  logic       vin_ok,
    input  logic [3:0] trim,
    input  real        untrimmed_pct,
    output logic       pgood,
    output real        vout
);

  localparam real VOUT_NOMINAL = 1.8;

  realtime supplied_since;
  logic    powered = 1'b0;

  always @(en or vin_ok) supplied_since = $realtime;

  // The wake-up is timed by polling, so pgood rises up to 100 ns after the wake-up time.
  always #100 powered = en && vin_ok && ($realtime - supplied_since >= WAKE_TIME);

  assign pgood = powered;

  always @*
    vout = powered ?
        VOUT_NOMINAL * (1.0 + (untrimmed_pct + (real'(trim) - 8.0) * TRIM_STEP_PCT) / 100.0) :
        0.0;

endmodule
