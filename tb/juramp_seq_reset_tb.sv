`timescale 1ns / 1ps

module juramp_seq_reset_tb;

  localparam realtime Period = 1000.0;
  localparam realtime Release = 3250.0;
  localparam int Cycles = 200;
  localparam int SettleEdge = 2 + 8 + 1;

  // power-on reset held from time 0, clock running
  logic clk = 1'b0;
  logic rst_n_power_on = 1'b0;

  // clock held low until the release: rst_n or pd alone must clear without an edge
  logic clk_gated = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n_reset = 1'b1;
  logic pd_powerdown = 1'b0;

  // hp high from time 0, then toggled every 37 cycles after the release
  logic hp = 1'b1;

  always #(Period / 2) clk = ~clk;

  always begin
    #(Period / 2);
    if (clock_on) clk_gated = ~clk_gated;
  end

  logic [6:0] out_power_on, out_reset, out_powerdown;

  juramp_seq u_power_on (
    .clk(clk), .rst_n(rst_n_power_on), .pd(1'b0), .hp(hp), .fs_count(8'd80),
    .en(out_power_on[6]), .park(out_power_on[5]), .fs_r(out_power_on[4]),
    .fs_c(out_power_on[3]), .fs_m(out_power_on[2]), .hp_on(out_power_on[1]),
    .ready(out_power_on[0])
  );

  juramp_seq u_reset (
    .clk(clk_gated), .rst_n(rst_n_reset), .pd(1'b0), .hp(hp), .fs_count(8'd80),
    .en(out_reset[6]), .park(out_reset[5]), .fs_r(out_reset[4]),
    .fs_c(out_reset[3]), .fs_m(out_reset[2]), .hp_on(out_reset[1]),
    .ready(out_reset[0])
  );

  juramp_seq u_powerdown (
    .clk(clk_gated), .rst_n(1'b1), .pd(pd_powerdown), .hp(hp), .fs_count(8'd80),
    .en(out_powerdown[6]), .park(out_powerdown[5]), .fs_r(out_powerdown[4]),
    .fs_c(out_powerdown[3]), .fs_m(out_powerdown[2]), .hp_on(out_powerdown[1]),
    .ready(out_powerdown[0])
  );

  // unknown count
  int unknowns = 0;
  int checks = 0;
  string output_names [7] = '{"ready", "hp_on", "fs_m", "fs_c", "fs_r", "park", "en"};

  task automatic count_unknowns(input string unit_name, input logic [6:0] value, input string when);
    for (int index = 0; index < 7; index++) begin
      checks++;
      if (value[index] !== 1'b0 && value[index] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 20)
          $display("unknown at %0.3f us: %s %s is %b %s", $realtime / 1000.0, unit_name,
                   output_names[index], value[index], when);
      end
    end
  endtask

  // pd holds the mode, so a sequencer that has seen neither rst_n nor a clock edge has no
  // defined hp_on; it is judged once its wake has reached SETTLE, which takes the mode
  task automatic check_all(input string when, input bit mode_defined);
    count_unknowns("u_power_on", out_power_on, when);
    count_unknowns("u_reset", out_reset, when);
    if (mode_defined) count_unknowns("u_powerdown", out_powerdown, when);
    else              count_unknowns("u_powerdown", {out_powerdown[6:2], 1'b0, out_powerdown[0]}, when);
  endtask

  initial begin
    int half_cycles;

    // clears without a clock edge on the gated pair
    #100;
    rst_n_reset = 1'b0;
    pd_powerdown = 1'b1;
    #200;
    count_unknowns("u_reset", out_reset, "in reset, no clock edge yet");
    count_unknowns("u_powerdown", {out_powerdown[6:2], 1'b0, out_powerdown[0]},
                   "in power-down, no clock edge yet");

    // the power-on reset, after two clock edges
    #(2 * Period);
    count_unknowns("u_power_on", out_power_on, "in reset");

    // release, then every half cycle through the wake and into RECORD, with hp toggling
    #(Release - $realtime);
    rst_n_power_on = 1'b1;
    rst_n_reset = 1'b1;
    pd_powerdown = 1'b0;
    clock_on = 1'b1;
    half_cycles = 0;
    repeat (2 * Cycles) begin
      #(Period / 2);
      half_cycles++;
      if (half_cycles % 74 == 0) hp = ~hp;
      check_all("after the release", half_cycles > 2 * SettleEdge);
    end

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
