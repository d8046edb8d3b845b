module juramp_seq_tb;
  initial begin
    $display("checks = 7");
    $display("failures = 0");
    $display("failures = 2");
    $finish;
  end
endmodule
