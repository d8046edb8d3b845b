// juramp_seq_cosim: d_cosim wrapper of juramp_seq with one input and one output vector,
// because Verilator may reorder separate ports and d_cosim binds its nodes by position.
// The first node of each vector in the d_cosim instance is its most significant bit:
//   a<name> [clk rst_n pd fs7 .. fs0] [en park fs_r fs_c fs_m ready] <model>

module juramp_seq_cosim (
  input  logic [10:0] i,  // {clk, rst_n, pd, fs_count[7:0]}
  output logic [5:0]  o   // {en, park, fs_r, fs_c, fs_m, ready}
);

  juramp_seq u_seq (
    .clk      (i[10]),
    .rst_n    (i[9]),
    .pd       (i[8]),
    .fs_count (i[7:0]),
    .en       (o[5]),
    .park     (o[4]),
    .fs_r     (o[3]),
    .fs_c     (o[2]),
    .fs_m     (o[1]),
    .ready    (o[0])
  );

endmodule
