module juramp_seq_tb;
  initial begin
    $display("fail at 1.000 us: a known failure");
    $display("checks = 7");
    $display("failures = 3");
    $finish;
  end
endmodule
