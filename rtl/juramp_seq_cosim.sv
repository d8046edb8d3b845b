// juramp_seq_cosim: d_cosim wrapper of juramp_seq with one input and one output vector,
// because Verilator may reorder separate ports and d_cosim binds its nodes by position.
// The first node of each vector in the d_cosim instance is its most significant bit:
//   a<name> [clk rst_n pd hp fs7 .. fs0] [en park fs_r fs_c fs_m hp_on ready] <model>

module juramp_seq_cosim (
  input  logic [11:0] i,  // {clk, rst_n, pd, hp, fs_count[7:0]}
  output logic [6:0]  o   // {en, park, fs_r, fs_c, fs_m, hp_on, ready}
);

  juramp_seq u_seq (
    .clk      (i[11]),
    .rst_n    (i[10]),
    .pd       (i[9]),
    .hp       (i[8]),
    .fs_count (i[7:0]),
    .en       (o[6]),
    .park     (o[5]),
    .fs_r     (o[4]),
    .fs_c     (o[3]),
    .fs_m     (o[2]),
    .hp_on    (o[1]),
    .ready    (o[0])
  );

endmodule
