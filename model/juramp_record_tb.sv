`timescale 1ns / 1ps

module juramp_record_tb;

  // a long record: spikes over a local field potential, after one wake-up
  parameter real duration   = 10.0;
  parameter real t_settle   = 0.2;
  parameter real lfp_slow   = 0.5e-3;    // 2 Hz
  parameter real lfp_fast   = 1.0e-3;    // 10 Hz
  parameter real spike_neg  = -100.0e-6;
  parameter real spike_pos  = 50.0e-6;
  parameter real gap_min    = 5.0e-3;
  parameter real gap_spread = 90.0e-3;
  parameter real step       = 1.0e-6;
  parameter real gain_floor = 38.0;
  parameter real gain_band  = 0.1;
  parameter integer seed    = 7;

  localparam real pi = 3.14159265358979;

  logic en, park, fs_r, fs_c, fs_m;
  real  tissue, lfp, out, out_lfp;

  // the same channel twice: spikes with the field potential, and the field potential alone
  juramp_channel #(.step(step)) dut (.en, .park, .fs_r, .fs_c, .fs_m, .tissue(tissue), .out(out));
  juramp_channel #(.step(step)) quiet (.en, .park, .fs_r, .fs_c, .fs_m, .tissue(lfp), .out(out_lfp));

`ifdef JURAMP_PARAMS
  `define JURAMP dut
  `include "juramp_params.svh"
  `undef JURAMP
  `define JURAMP quiet
  `include "juramp_params.svh"
`endif

  // the corner's frozen-noise estimate, which the model bench does not make
`ifdef FROZEN_RMS
  defparam dut.frozen_rms = `FROZEN_RMS;
  defparam quiet.frozen_rms = `FROZEN_RMS;
`endif

  // biphasic spike as the transistor record bench draws it, 0.8 ms
  function automatic real spike(input real t);
    if (t < 0.0 || t >= 0.8e-3) return 0.0;
    if (t < 0.15e-3) return spike_neg * t / 0.15e-3;
    if (t < 0.4e-3)  return spike_neg + (spike_pos - spike_neg) * (t - 0.15e-3) / 0.25e-3;
    return spike_pos * (0.8e-3 - t) / 0.4e-3;
  endfunction

  real    now, t_record, t_spike, t_next, high, low, gain_db, gain_min, gain_max;
  real    out_low, out_high;
  integer draw, spikes, clipped;

  initial begin
    draw = seed;
    tissue = 0.0;
    lfp = 0.0;
    {en, park, fs_r, fs_c, fs_m} = 5'b01111;

    // wake-up as the sequencer steps it at 1 MHz with fs_count = 80
    #10us en   = 1;
    #8us  park = 0;
    #80us fs_r = 0;
    #4us  fs_c = 0;
    #56us fs_m = 0;
    t_record = $realtime * 1.0e-9;

    spikes   = 0;
    clipped  = 0;
    gain_min = 1.0e9;
    gain_max = -1.0e9;
    out_low  = 1.0e9;
    out_high = -1.0e9;
    t_spike  = -1.0;
    t_next   = t_settle;

    // half a step after each model update: read out, then set the next input
    #(step * 0.5e9);
    while (1) begin
      now = $realtime * 1.0e-9 - t_record;
      if (now >= duration) break;

      if (now >= t_settle) begin
        if (out < out_low) out_low = out;
        if (out > out_high) out_high = out;
        if (out >= dut.out_max || out <= dut.out_min) clipped = clipped + 1;
      end

      // a spike's peak-to-peak, spikes less field potential, over 2 ms from its start
      if (t_spike >= 0.0 && now - t_spike < 2.0e-3) begin
        if (out - out_lfp > high) high = out - out_lfp;
        if (out - out_lfp < low) low = out - out_lfp;
      end else if (t_spike >= 0.0) begin
        gain_db = 20.0 * $log10((high - low) / (spike_pos - spike_neg));
        if (gain_db < gain_min) gain_min = gain_db;
        if (gain_db > gain_max) gain_max = gain_db;
        spikes = spikes + 1;
        t_spike = -1.0;
      end
      if (t_spike < 0.0 && now >= t_next && now < duration - 2.0e-3) begin
        t_spike = now;
        high = -1.0e9;
        low = 1.0e9;
        t_next = now + gap_min + gap_spread * $dist_uniform(draw, 0, 1000000) / 1.0e6;
      end

      lfp = lfp_slow * $sin(2.0 * pi * 2.0 * now) + lfp_fast * $sin(2.0 * pi * 10.0 * now);
      tissue = lfp + (t_spike >= 0.0 ? spike(now - t_spike) : 0.0);
      #(step * 1.0e9);
    end

    $display("record_s = %.3g", duration);
    $display("spikes = %0d", spikes);
    $display("spike_gain_min_db = %.5g", gain_min);
    $display("spike_gain_max_db = %.5g", gain_max);
    $display("midband_gain_db = %.5g", 20.0 * $log10(dut.gain));
    $display("out_low_v = %.5g", out_low);
    $display("out_high_v = %.5g", out_high);
    $display("clipped_samples = %0d", clipped);
    if (spikes > 0 && gain_min >= gain_floor && gain_max - gain_min <= gain_band && clipped == 0)
      $display("model_record = pass");
    else
      $display("model_record = fail");
    $finish;
  end

endmodule
