`timescale 1ns / 1ps

module juramp_record_tb;

  // a long record: spikes over a local field potential, after one wake-up; in spike mode, spikes
  // over large low-frequency tones
  parameter bit  spike_mode = 0;
  parameter real duration   = 10.0;
  parameter real t_settle   = 0.2;
  parameter real lfp_slow   = 0.5e-3;    // 2 Hz
  parameter real lfp_fast   = 1.0e-3;    // 10 Hz
  parameter real tone_10    = 5.0e-3;    // spike mode, 10 Hz
  parameter real tone_50    = 1.0e-3;    // spike mode, 50 Hz
  parameter real tone_100   = 2.5e-3;    // spike mode, 100 Hz
  parameter real spike_neg  = -100.0e-6;
  parameter real spike_pos  = 50.0e-6;
  parameter real gap_min    = 5.0e-3;
  parameter real gap_spread = 90.0e-3;
  parameter real step       = 1.0e-6;
  parameter real gain_floor = 38.0;
  parameter real gain_band  = 0.1;
  parameter real tone_band  = 1.0;       // spike mode, dB from the gain without tones
  parameter real out_band   = 0.3;       // spike mode, out from vref
  parameter integer seed    = 7;

  localparam real pi = 3.14159265358979;

  logic en, park, fs_r, fs_c, fs_m;
  logic hp = spike_mode;
  real  tissue, lfp, spikes_only, out, out_lfp, out_spikes;

  // the same channel twice: spikes with the field potential, and the field potential alone
  juramp_channel #(.step(step)) dut (.en, .park, .fs_r, .fs_c, .fs_m, .hp, .tissue(tissue), .out(out));
  juramp_channel #(.step(step)) quiet (.en, .park, .fs_r, .fs_c, .fs_m, .hp, .tissue(lfp), .out(out_lfp));

  // spike mode: a third copy records the spikes without the tones
  if (spike_mode) begin : no_tone
    juramp_channel #(.step(step)) alone (.en, .park, .fs_r, .fs_c, .fs_m, .hp, .tissue(spikes_only),
                                         .out(out_spikes));
`ifdef JURAMP_PARAMS
    `define JURAMP alone
    `include "juramp_params.svh"
    `undef JURAMP
`endif
`ifdef FROZEN_RMS
    defparam alone.frozen_rms = `FROZEN_RMS;
`endif
  end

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
  real    alone_high, alone_low, alone_db, tone_shift, tone_worst;
  real    out_low, out_high;
  integer draw, spikes, clipped;
  bit     pass;

  initial begin
    draw = seed;
    tissue = 0.0;
    lfp = 0.0;
    spikes_only = 0.0;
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
    tone_worst = 0.0;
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
      // and in spike mode the same spike's without the tones
      if (t_spike >= 0.0 && now - t_spike < 2.0e-3) begin
        if (out - out_lfp > high) high = out - out_lfp;
        if (out - out_lfp < low) low = out - out_lfp;
        if (out_spikes > alone_high) alone_high = out_spikes;
        if (out_spikes < alone_low) alone_low = out_spikes;
      end else if (t_spike >= 0.0) begin
        gain_db = 20.0 * $log10((high - low) / (spike_pos - spike_neg));
        if (gain_db < gain_min) gain_min = gain_db;
        if (gain_db > gain_max) gain_max = gain_db;
        if (spike_mode) begin
          alone_db = 20.0 * $log10((alone_high - alone_low) / (spike_pos - spike_neg));
          tone_shift = (gain_db > alone_db) ? gain_db - alone_db : alone_db - gain_db;
          if (tone_shift > tone_worst) tone_worst = tone_shift;
        end
        spikes = spikes + 1;
        t_spike = -1.0;
      end
      if (t_spike < 0.0 && now >= t_next && now < duration - 2.0e-3) begin
        t_spike = now;
        high = -1.0e9;
        low = 1.0e9;
        alone_high = -1.0e9;
        alone_low = 1.0e9;
        t_next = now + gap_min + gap_spread * $dist_uniform(draw, 0, 1000000) / 1.0e6;
      end

      if (spike_mode)
        lfp = tone_10 * $sin(2.0 * pi * 10.0 * now) + tone_50 * $sin(2.0 * pi * 50.0 * now)
              + tone_100 * $sin(2.0 * pi * 100.0 * now);
      else
        lfp = lfp_slow * $sin(2.0 * pi * 2.0 * now) + lfp_fast * $sin(2.0 * pi * 10.0 * now);
      spikes_only = (t_spike >= 0.0) ? spike(now - t_spike) : 0.0;
      tissue = lfp + spikes_only;
      #(step * 1.0e9);
    end

    $display("hp = %0d", hp);
    $display("record_s = %.3g", duration);
    $display("spikes = %0d", spikes);
    $display("spike_gain_min_db = %.5g", gain_min);
    $display("spike_gain_max_db = %.5g", gain_max);
    $display("midband_gain_db = %.5g", 20.0 * $log10(dut.gain));
    $display("out_low_v = %.5g", out_low);
    $display("out_high_v = %.5g", out_high);
    $display("clipped_samples = %0d", clipped);
    pass = spikes > 0 && clipped == 0;
    if (spike_mode) begin
      $display("tone_gain_shift_max_db = %.5g", tone_worst);
      pass = pass && tone_worst <= tone_band && out_low >= dut.vref - out_band && out_high <= dut.vref + out_band;
    end else begin
      pass = pass && gain_min >= gain_floor && gain_max - gain_min <= gain_band;
    end
    if (pass)
      $display("model_record = pass");
    else
      $display("model_record = fail");
    $finish;
  end

endmodule
