module juramp_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       hp,        // asynchronous
  input  logic [7:0] fs_count,  // SETTLE length in cycles, 0 acts as 1 (static)
  output logic       en,
  output logic       park,
  output logic       fs_r,
  output logic       fs_c,
  output logic       fs_m,
  output logic       hp_on,
  output logic       ready
);

  // state lengths in cycles, less one
  localparam logic [7:0] BiasLast    = 8'd7;
  localparam logic [7:0] ReleaseLast = 8'd3;
  localparam logic [7:0] SoftLast    = 8'd55;

  // state code = {back, en, park, fs_r, fs_c, fs_m, ready}
  // below back the code is the output vector, so every output comes straight from a flop; one
  // switch changes per step, and (fs_r = 1, fs_c = 0) is never reached
  // back marks the way from RECORD, SOFT or RELEASE back to SETTLE after a change of hp,
  // one switch a cycle in the reverse order of the wake
  typedef enum logic [6:0] {
    OFF          = 7'b0011110,
    BIAS         = 7'b0111110,
    SETTLE       = 7'b0101110,
    RELEASE      = 7'b0100110,
    SOFT         = 7'b0100010,
    RECORD       = 7'b0100001,
    DROP         = 7'b1100000,
    SOFT_BACK    = 7'b1100010,
    RELEASE_BACK = 7'b1100110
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

  // mode synchroniser
  // reset alone clears the mode's flops, to wide mode, and pd leaves them running, so the
  // spike-mode element keeps its mode and bias through power-down and hp_on follows hp in OFF
  // while the clock runs. Park holds every node, so the switch's state in OFF does no harm.
  logic [1:0] hp_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) hp_sync <= 2'b00;
    else        hp_sync <= {hp_sync[0], hp};
  end

  logic hp_change;
  assign hp_change = hp_sync[1] ^ hp_on;

  (* fsm_encoding = "none" *) state_t state_q;
  state_t     state_d;
  logic [7:0] count_q, count_d;
  logic [7:0] settle_last;
  logic       hp_on_d;

  assign settle_last = (fs_count == 8'd0) ? 8'd0 : fs_count - 8'd1;

  // next state
  // in OFF the next values equal the reset values, so the asynchronous release of arst_n
  // cannot upset the state or the counter
  always_comb begin
    state_d = state_q;
    count_d = count_q;
    hp_on_d = hp_on;
    case (state_q)
      OFF: begin
        count_d = BiasLast;
        if (run_sync[1]) state_d = BIAS;
        else             hp_on_d = hp_sync[1];
      end
      BIAS: begin
        if (count_q == 8'd0) begin
          state_d = SETTLE;
          count_d = settle_last;
        end else begin
          count_d = count_q - 8'd1;
        end
      end
      SETTLE: begin
        // the mode switches only here, where R_fs shorts the servo and takes the switch's
        // charge; SETTLE then runs its full length again
        hp_on_d = hp_sync[1];
        if (hp_change) begin
          count_d = settle_last;
        end else if (count_q == 8'd0) begin
          state_d = RELEASE;
          count_d = ReleaseLast;
        end else begin
          count_d = count_q - 8'd1;
        end
      end
      RELEASE: begin
        if (hp_change) begin
          state_d = SETTLE;
          count_d = settle_last;
        end else if (count_q == 8'd0) begin
          state_d = SOFT;
          count_d = SoftLast;
        end else begin
          count_d = count_q - 8'd1;
        end
      end
      SOFT: begin
        if (hp_change)           state_d = RELEASE_BACK;
        else if (count_q == 8'd0) state_d = RECORD;
        else                     count_d = count_q - 8'd1;
      end
      RECORD: if (hp_change) state_d = DROP;

      // way back
      DROP:         state_d = SOFT_BACK;
      SOFT_BACK:    state_d = RELEASE_BACK;
      RELEASE_BACK: begin
        state_d = SETTLE;
        count_d = settle_last;
      end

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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) hp_on <= 1'b0;
    else        hp_on <= hp_on_d;
  end

  assign {en, park, fs_r, fs_c, fs_m, ready} = state_q[5:0];

endmodule
