`timescale 1ns / 1ps

module juramp_tone_tb;

  // a tone at the tissue after one wake-up in either mode (+hp=1 for spike mode); out is written
  // for the gain fit
  parameter real freq      = 1.0e3;
  parameter real amplitude = 100.0e-6;
  parameter real t_start   = 20.0e-3;
  parameter real t_stop    = 40.0e-3;
  parameter real t_sample  = 2.0e-6;

  localparam real pi = 3.14159265358979;

  logic en, park, fs_r, fs_c, fs_m, hp;
  real  tissue, out, t_record;
  integer file;
  string path;
  integer spike;

  juramp_channel dut (.*);

`ifdef JURAMP_PARAMS
  `define JURAMP dut
  `include "juramp_params.svh"
`endif

  initial begin
    if (!$value$plusargs("out=%s", path)) path = "model_tone.dat";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(file, "time tissue out");
    if (!$value$plusargs("hp=%d", spike)) spike = 0;

    // wake-up as the sequencer steps it at 1 MHz with fs_count = 80, the mode set while off
    tissue = 0.0;
    hp = (spike != 0);
    {en, park, fs_r, fs_c, fs_m} = 5'b01111;
    #10us en   = 1;
    #8us  park = 0;
    #80us fs_r = 0;
    #4us  fs_c = 0;
    #56us fs_m = 0;
    t_record = $realtime * 1.0e-9;
    $display("hp = %0d", hp);
    $display("gain_db = %.6g", 20.0 * $log10(dut.gain));
    $display("f_servo_hz = %.6g", dut.w_servo / (2.0 * pi));
    $display("f_feedback_hz = %.6g", dut.w_f / (2.0 * pi));
    $display("f_low_hz = %.6g", dut.w_low / (2.0 * pi));
    $display("f_high_hz = %.6g", dut.w_high / (2.0 * pi));

    // tone from the start of recording, on the model's own step
    fork
      forever begin
        #(dut.step * 1.0e9);
        tissue = amplitude * $sin(2.0 * pi * freq * ($realtime * 1.0e-9 - t_record));
      end
      begin
        #(t_start * 1.0e9);
        while ($realtime * 1.0e-9 < t_record + t_stop) begin
          $fdisplay(file, "%.9e %.9e %.9e", $realtime * 1.0e-9 - t_record, tissue, out);
          #(t_sample * 1.0e9);
        end
      end
    join_any
    $fclose(file);
    $finish;
  end

endmodule
