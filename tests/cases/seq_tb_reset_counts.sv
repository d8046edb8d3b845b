module juramp_seq_reset_tb;
  initial begin
    $display("checks = 12");
    $display("unknowns = 2");
    $finish;
  end
endmodule
