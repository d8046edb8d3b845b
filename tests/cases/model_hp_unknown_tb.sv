`timescale 1ns / 1ps

module model_hp_unknown_tb;

  // the channel woken with its mode pin left open
  logic en, park, fs_r, fs_c, fs_m;
  real  tissue, out;

  juramp_channel dut (.en, .park, .fs_r, .fs_c, .fs_m, .tissue, .out);

  initial begin
    tissue = 0.0;
    {en, park, fs_r, fs_c, fs_m} = 5'b10000;
    #1ms;
    $display("reached 1 ms, out = %g", out);
    $finish;
  end

endmodule
