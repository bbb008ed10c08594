`timescale 1ns / 1ps

// Self-checking testbench of ldo_ctrl around the regulator model
module ldo_ctrl_tb;

  localparam int      WAKE_CYCLES = 10;
  localparam realtime CLOCK_PERIOD = 30517.578ns;

  // wake-up time of the regulator, EN rising to VOUT within 5 % at 0.1 mA: the slowest of the
  // wake-up row in the enable bench, 279 us at the slow corner at 85 C (schematic with the
  // extracted bandgap core)
  localparam realtime WAKE_TIME = 279us;

  // one trim step, 0.48 to 0.53 % of VOUT over the codes, from the trim bench of the sign-off
  // run (extracted bandgap core, schematic rest); the model runs at both ends
  localparam real TRIM_STEP_LOW_PCT  = 0.48;
  localparam real TRIM_STEP_HIGH_PCT = 0.53;

  // the radio's trim routine assumes the designed step
  localparam real DESIGN_STEP_PCT = 0.5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en_req = 1'b0;
  logic       mode_req = 1'b0;
  logic       trim_we = 1'b0;
  logic [3:0] trim_d = 4'd0;
  logic       vin_ok = 1'b1;
  logic       pgood_hold = 1'b0;
  logic       pgood_kill = 1'b0;
  real        untrimmed_pct = 0.0;

  logic       en, mode, ready;
  logic [3:0] trim;
  logic       model_pgood, model_pgood_high, pgood;
  real        vout_low_step, vout_high_step;

  int failures = 0;

  ldo_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
      .clk, .rst_n, .en_req, .mode_req, .trim_we, .trim_d, .pgood,
      .en, .mode, .trim, .ready
  );

  regulator_model #(.WAKE_TIME(WAKE_TIME), .TRIM_STEP_PCT(TRIM_STEP_LOW_PCT)) regulator_low (
      .en, .vin_ok, .trim, .untrimmed_pct, .pgood(model_pgood), .vout(vout_low_step)
  );

  regulator_model #(.WAKE_TIME(WAKE_TIME), .TRIM_STEP_PCT(TRIM_STEP_HIGH_PCT)) regulator_high (
      .en, .vin_ok, .trim, .untrimmed_pct, .pgood(model_pgood_high), .vout(vout_high_step)
  );

  // pgood_hold stands in for an output that discharges slowly after EN falls, and pgood_kill
  // for a short drop of the comparator.
  assign pgood = (model_pgood | pgood_hold) & ~pgood_kill;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // checks
  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %.1f us: %s (en %b ready %b mode %b trim %0d)", $realtime / 1000.0, what,
               en, ready, mode, trim);
    end
  endtask

  // Inputs change 1 ns after a rising edge, away from the flops' sampling.
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // ready is checked edge by edge: low for `low_edges` edges, then high on the next one
  task automatic expect_ready_after(input int low_edges, input string what);
    for (int edge_number = 1; edge_number <= low_edges; edge_number++) begin
      edges(1);
      check(!ready, $sformatf("%s: ready early at edge %0d", what, edge_number));
    end
    edges(1);
    check(ready, $sformatf("%s: ready not up at edge %0d", what, low_edges + 1));
  endtask

  task automatic wait_for_pgood;
    while (!model_pgood) @(posedge model_pgood or negedge clk);
  endtask

  task automatic write_trim(input logic [3:0] code);
    trim_d  = code;
    trim_we = 1'b1;
    edges(1);
    trim_we = 1'b0;
    trim_d  = 4'd0;
  endtask

  // trim routine of the radio: read the untrimmed output and pick the nearest code
  function automatic logic [3:0] trim_code_for(input real vout);
    real error_pct;
    int  code;
    error_pct = (vout / 1.8 - 1.0) * 100.0;
    code = 8 - $rtoi(error_pct / DESIGN_STEP_PCT + (error_pct < 0 ? -0.5 : 0.5));
    if (code < 0) code = 0;
    if (code > 15) code = 15;
    return code[3:0];
  endfunction

  task automatic check_trimmed_output(input string what);
    real low_error_pct, high_error_pct;
    low_error_pct  = (vout_low_step / 1.8 - 1.0) * 100.0;
    high_error_pct = (vout_high_step / 1.8 - 1.0) * 100.0;
    check(low_error_pct <= DESIGN_STEP_PCT && low_error_pct >= -DESIGN_STEP_PCT,
          $sformatf("%s: trimmed output %.3f %% off at the low step", what, low_error_pct));
    check(high_error_pct <= DESIGN_STEP_PCT && high_error_pct >= -DESIGN_STEP_PCT,
          $sformatf("%s: trimmed output %.3f %% off at the high step", what, high_error_pct));
  endtask

  // ready must never stay high over an output outside 5 %, beyond the two edges that the
  // synchroniser takes to see pgood fall.
  int  pgood_low_edges = 0;
  logic out_of_window_seen = 1'b0;

  always @(posedge clk) pgood_low_edges = pgood ? 0 : pgood_low_edges + 1;

  always @(negedge clk) begin
    if (rst_n && ready && pgood_low_edges >= 2 &&
        (vout_low_step < 1.71 || vout_low_step > 1.89 ||
         vout_high_step < 1.71 || vout_high_step > 1.89)) begin
      if (!out_of_window_seen)
        check(1'b0, $sformatf("ready high with VOUT at %.3f V", vout_low_step));
      out_of_window_seen = 1'b1;
    end else begin
      out_of_window_seen = 1'b0;
    end
  end

  logic [3:0] code;

  initial begin
    // reset values, and a write while reset is held
    untrimmed_pct = -1.7;
    mode_req = 1'b1;
    en_req = 1'b1;
    trim_d = 4'd3;
    trim_we = 1'b1;
    edges(4);
    check(en === 1'b0 && ready === 1'b0 && mode === 1'b0, "outputs low in reset");
    check(trim === 4'd8, "trim at 8 in reset");
    trim_we = 1'b0;
    en_req = 1'b0;
    mode_req = 1'b0;

    // the reset is released two edges after rst_n rises
    #(CLOCK_PERIOD / 2);
    rst_n = 1'b1;
    edges(3);
    check(trim === 4'd8, "write held during reset ignored");
    check(en === 1'b0 && ready === 1'b0 && mode === 1'b0, "outputs low after reset");

    // en_req through two flops
    #(CLOCK_PERIOD / 3);
    en_req = 1'b1;
    edges(1);
    check(!en, "en one edge after en_req");
    edges(1);
    check(en, "en two edges after en_req");

    // ready and mode stay low while the regulator wakes
    mode_req = 1'b1;
    #1;
    check(!mode, "mode gated before ready");
    wait_for_pgood;
    check(!ready, "ready low when pgood rises");
    expect_ready_after(WAKE_CYCLES + 1, "first wake-up");

    // mode follows mode_req at once while ready
    #(CLOCK_PERIOD / 4);
    check(mode, "mode with mode_req and ready");
    mode_req = 1'b0;
    #1;
    check(!mode, "mode falls with mode_req, no clock");
    mode_req = 1'b1;
    #1;
    check(mode, "mode rises with mode_req, no clock");

    // first trim write kept, from the untrimmed output
    code = trim_code_for(vout_low_step);
    check(code === 4'd11, $sformatf("trim routine picks 11 for -1.7 %%, not %0d", code));
    write_trim(code);
    check(trim === code, "first trim write kept");
    check_trimmed_output("after the first write");

    // later writes ignored
    write_trim(4'd2);
    check(trim === code, "second trim write ignored");
    edges(5);
    write_trim(4'd15);
    check(trim === code, "third trim write ignored");

    // pgood drops: ready falls on the second edge, together with the synchronised pgood
    pgood_kill = 1'b1;
    edges(1);
    check(ready, "ready held one edge after pgood falls");
    edges(1);
    check(!ready && !mode, "ready and mode low two edges after pgood falls");
    edges(3);
    pgood_kill = 1'b0;
    expect_ready_after(WAKE_CYCLES + 1, "count after a pgood drop");

    // a short drop mid-count starts the count again
    pgood_kill = 1'b1;
    edges(3);
    pgood_kill = 1'b0;
    edges(4);
    check(!ready, "ready low four edges into the count");
    pgood_kill = 1'b1;
    edges(1);
    pgood_kill = 1'b0;
    expect_ready_after(WAKE_CYCLES + 1, "count restarted by a one-clock drop");

    // en_req falls: ready falls with en even while pgood is still high
    pgood_hold = 1'b1;
    en_req = 1'b0;
    edges(1);
    check(en && ready, "en and ready held one edge after en_req falls");
    edges(1);
    check(!en && !ready && !mode, "en, ready and mode low two edges after en_req falls");
    edges(4);
    check(!ready, "ready stays low while en is low");
    pgood_hold = 1'b0;
    check(trim === code, "trim kept across the enable");

    // wake-up again from en
    en_req = 1'b1;
    edges(2);
    check(en, "en up again");
    wait_for_pgood;
    expect_ready_after(WAKE_CYCLES + 1, "second wake-up");
    check_trimmed_output("after the second wake-up");

    // VIN arrives long after EN: ready waits for the output
    en_req = 1'b0;
    edges(3);
    vin_ok = 1'b0;
    en_req = 1'b1;
    edges(40);
    check(en && !ready && !pgood, "ready low while VIN is missing");
    vin_ok = 1'b1;
    wait_for_pgood;
    expect_ready_after(WAKE_CYCLES + 1, "VIN after EN");

    // brown-out of VIN while ready
    vin_ok = 1'b0;
    edges(2);
    check(!ready, "ready low two edges into a brown-out");
    vin_ok = 1'b1;
    wait_for_pgood;
    expect_ready_after(WAKE_CYCLES + 1, "after the brown-out");

    // a second reset: trim back to 8, the next first write kept
    rst_n = 1'b0;
    #1;
    check(trim === 4'd8 && !en && !ready && !mode, "reset asserts at once");
    untrimmed_pct = 2.3;
    edges(2);
    rst_n = 1'b1;
    edges(1);
    write_trim(4'd6);
    check(trim === 4'd8, "write in the first two edges after reset ignored");
    wait_for_pgood;
    expect_ready_after(WAKE_CYCLES + 1, "wake-up after the second reset");
    code = trim_code_for(vout_low_step);
    check(code === 4'd3, $sformatf("trim routine picks 3 for +2.3 %%, not %0d", code));
    write_trim(code);
    check(trim === code, "first write after the second reset kept");
    check_trimmed_output("after the second reset");
    write_trim(4'd9);
    check(trim === code, "write after the second reset's first ignored");

    edges(4);
    $display("failures = %0d", failures);
    $display("testbench finished");
    $finish;
  end

endmodule
