`timescale 1ns / 1ps

module juramp_wake_tb;

  // power-down and wake-up cycles through the sequencer; each wake must land within the band
  parameter integer cycles    = 50;
  parameter real    t_record  = 2.0e-3;
  parameter real    t_off     = 0.5e-3;
  parameter real    t_off_max = 2.0e-3;
  parameter real    t_check   = 100.0e-6;
  parameter real    band      = 5.0e-3;
  parameter real    electrode = 50.0e-3;   // dc of the electrode, redrawn every power-down
  parameter integer fs_count  = 80;
  parameter integer seed      = 11;

  logic clk, rst_n, pd;
  logic en, park, fs_r, fs_c, fs_m, ready;
  real  tissue, out;

  juramp_seq sequencer (.clk, .rst_n, .pd, .fs_count(8'(fs_count)), .en, .park, .fs_r, .fs_c, .fs_m,
                        .ready);
  juramp_channel dut (.en, .park, .fs_r, .fs_c, .fs_m, .hp(1'b0), .tissue, .out);

`ifdef JURAMP_PARAMS
  `define JURAMP dut
  `include "juramp_params.svh"
`endif

  // the corner's frozen-noise estimate, which the model bench does not make
`ifdef FROZEN_RMS
  defparam dut.frozen_rms = `FROZEN_RMS;
`endif

  // 1 MHz clock
  initial begin
    clk = 0;
    forever #500 clk = ~clk;
  end

  real    v_dc, error, worst, t_pd, t_ready, wake_us, wake_worst_us;
  integer draw, wake, fails;

  initial begin
    draw = seed;
    v_dc = dut.vref + dut.offset;
    worst = 0.0;
    wake_worst_us = 0.0;
    fails = 0;
    tissue = 0.0;
    rst_n = 0;
    pd = 1;
    #3us rst_n = 1;

    for (wake = 0; wake < cycles; wake = wake + 1) begin
      // power-down of random length; the electrode's dc moves meanwhile
      #(1.0e9 * (t_off + (t_off_max - t_off) * $dist_uniform(draw, 0, 1000) / 1000.0));
      tissue = electrode * $dist_uniform(draw, -1000, 1000) / 1000.0;
      // pd falls between clock edges
      #20.25us;
      pd = 0;
      t_pd = $realtime;
      @(posedge ready);
      t_ready = $realtime;
      wake_us = (t_ready - t_pd) * 1.0e-3;
      if (wake_us > wake_worst_us) wake_worst_us = wake_us;

      // out against its dc level from the end of the wake-up
      error = 0.0;
      while ($realtime - t_ready < t_check * 1.0e9) begin
        #250;
        if (out - v_dc > error) error = out - v_dc;
        if (v_dc - out > error) error = v_dc - out;
      end
      if (error > worst) worst = error;
      if (error > band) fails = fails + 1;

      #(1.0e9 * t_record - t_check * 1.0e9);
      pd = 1;
    end

    $display("wakes = %0d", cycles);
    $display("wake_time_max_us = %.4g", wake_worst_us);
    $display("wake_error_max_mv = %.4g", worst * 1.0e3);
    $display("wake_fails = %0d", fails);
    if (fails == 0) $display("model_wake = pass");
    else            $display("model_wake = fail");
    $finish;
  end

endmodule
