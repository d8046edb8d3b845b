module juramp_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [7:0] fs_count,  // SETTLE length in cycles, 0 acts as 1 (static)
  output logic       en,
  output logic       park,
  output logic       fs_r,
  output logic       fs_c,
  output logic       fs_m,
  output logic       ready
);

  // state lengths in cycles, less one
  localparam logic [7:0] BiasLast    = 8'd7;
  localparam logic [7:0] ReleaseLast = 8'd3;
  localparam logic [7:0] SoftLast    = 8'd55;

  // state code = {en, park, fs_r, fs_c, fs_m, ready}
  // the code is the output vector, so every output comes straight from a flop; one switch
  // changes per step, and (fs_r = 1, fs_c = 0) is never reached
  typedef enum logic [5:0] {
    OFF     = 6'b011110,
    BIAS    = 6'b111110,
    SETTLE  = 6'b101110,
    RELEASE = 6'b100110,
    SOFT    = 6'b100010,
    RECORD  = 6'b100001
  } state_t;

  // one asynchronous clear for power-down and reset
  // no clock needed, so the front end parks even when the clock is stopped
  logic arst_n;
  assign arst_n = rst_n & ~pd;

  // release synchroniser
  // leaving OFF is synchronous: the release of pd or rst_n passes two flops first
  logic [1:0] run_sync;
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) run_sync <= 2'b00;
    else         run_sync <= {run_sync[0], 1'b1};
  end

  (* fsm_encoding = "none" *) state_t state_q;
  state_t     state_d;
  logic [7:0] count_q, count_d;

  // next state
  // in OFF the next values equal the reset values, so the asynchronous release of arst_n
  // cannot upset the state or the counter
  always_comb begin
    state_d = state_q;
    count_d = count_q;
    case (state_q)
      OFF: begin
        count_d = BiasLast;
        if (run_sync[1]) state_d = BIAS;
      end
      BIAS: begin
        if (count_q == 8'd0) begin
          state_d = SETTLE;
          count_d = (fs_count == 8'd0) ? 8'd0 : fs_count - 8'd1;
        end else begin
          count_d = count_q - 8'd1;
        end
      end
      SETTLE: begin
        if (count_q == 8'd0) begin
          state_d = RELEASE;
          count_d = ReleaseLast;
        end else begin
          count_d = count_q - 8'd1;
        end
      end
      RELEASE: begin
        if (count_q == 8'd0) begin
          state_d = SOFT;
          count_d = SoftLast;
        end else begin
          count_d = count_q - 8'd1;
        end
      end
      SOFT: begin
        if (count_q == 8'd0) state_d = RECORD;
        else                 count_d = count_q - 8'd1;
      end
      RECORD: ;
      default: begin
        // unused codes (upsets only) fall back to OFF
        state_d = OFF;
        count_d = BiasLast;
      end
    endcase
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      state_q <= OFF;
      count_q <= BiasLast;
    end else begin
      state_q <= state_d;
      count_q <= count_d;
    end
  end

  assign {en, park, fs_r, fs_c, fs_m, ready} = state_q;

endmodule
