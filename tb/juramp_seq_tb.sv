`timescale 1ns / 1ps

module juramp_seq_tb;

  localparam realtime Period = 1000.0;

  // the model's out at ready
  // the second channel carries a 12 mV output offset (the limit is 15 mV), so it parks 12 mV
  // from its DC level and passes only if SETTLE has run; it is judged from fs_count 80 up, the
  // count the channel benches use
  localparam real Band = 5.0e-3;
  localparam real Offset = 12.0e-3;
  localparam int FsBench = 80;

  // state codes {en, park, fs_r, fs_c, fs_m, ready}
  localparam logic [5:0] Off     = 6'b011110;
  localparam logic [5:0] Bias    = 6'b111110;
  localparam logic [5:0] Settle  = 6'b101110;
  localparam logic [5:0] Release = 6'b100110;
  localparam logic [5:0] Soft    = 6'b100010;
  localparam logic [5:0] Record  = 6'b100001;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic [7:0] fs_count = 8'd80;
  logic       en, park, fs_r, fs_c, fs_m, ready;
  real        tissue = 0.0;  // quiet tissue
  real        out_typical, out_offset;

  // 1 MHz clock; a stopped clock rests low
  always begin
    #(Period / 2);
    if (clock_on || clk) clk = ~clk;
  end

  juramp_seq u_seq (
    .clk, .rst_n, .pd, .fs_count,
    .en, .park, .fs_r, .fs_c, .fs_m, .ready
  );

  // two channels on the same switches
  juramp_channel u_typical (
    .en, .park, .fs_r, .fs_c, .fs_m, .tissue, .out(out_typical)
  );

  juramp_channel #(.offset(Offset)) u_offset (
    .en, .park, .fs_r, .fs_c, .fs_m, .tissue, .out(out_offset)
  );

  logic [5:0] code;
  assign code = {en, park, fs_r, fs_c, fs_m, ready};

  // failure count
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  function automatic string name(input logic [5:0] value);
    case (value)
      Off:     return "OFF";
      Bias:    return "BIAS";
      Settle:  return "SETTLE";
      Release: return "RELEASE";
      Soft:    return "SOFT";
      Record:  return "RECORD";
      default: return $sformatf("code %b", value);
    endcase
  endfunction

  function automatic bit legal(input logic [5:0] value);
    return value === Off || value === Bias || value === Settle || value === Release ||
           value === Soft || value === Record;
  endfunction

  function automatic logic [5:0] successor(input logic [5:0] value);
    case (value)
      Off:     return Bias;
      Bias:    return Settle;
      Settle:  return Release;
      Release: return Soft;
      Soft:    return Record;
      default: return 6'bxxxxxx;
    endcase
  endfunction

  function automatic int length(input logic [5:0] value, input logic [7:0] settle_count);
    case (value)
      Bias:    return 8;
      Settle:  return (settle_count == 8'd0) ? 1 : int'(settle_count);
      Release: return 4;
      Soft:    return 56;
      default: return -1;
    endcase
  endfunction

  // $countones gave wrong counts in Icarus 13, so the bits are counted here
  function automatic int switches_changed(input logic [5:0] old_code, input logic [5:0] new_code);
    int changed = 0;
    for (int bit_index = 1; bit_index < 6; bit_index++)
      if (old_code[bit_index] !== new_code[bit_index]) changed++;
    return changed;
  endfunction

  // sequence monitor
  // an output decoded through logic can settle over several delta cycles, so each change is
  // judged 10 ps later, once its time step has settled
  logic [5:0] last_code = 6'bxxxxxx;
  realtime    entered = 0.0;
  realtime    pd_fall = 0.0;
  bit         lengths_on = 1'b0;
  bit         judging = 1'b0;

  always @(code) begin
    if (!judging) begin
      realtime now;
      logic [5:0] step;
      judging = 1'b1;
      now = $realtime;
      #0.01;
      judging = 1'b0;
      step = code;
      if (step !== last_code) begin
        check(legal(step), $sformatf("%s after %s is not a state", name(step), name(last_code)));
        if (step === Off) begin
          check(pd === 1'b1 || rst_n === 1'b0,
                $sformatf("OFF entered from %s with pd and rst_n released", name(last_code)));
        end else if (legal(step)) begin
          check(step === successor(last_code),
                $sformatf("%s follows %s", name(step), name(last_code)));
          check(switches_changed(last_code, step) == 1,
                $sformatf("%0d switches changed from %s to %s",
                          switches_changed(last_code, step), name(last_code), name(step)));
          if (lengths_on && last_code === Off)
            check(now - pd_fall == 2.5 * Period,
                  $sformatf("BIAS began %0.3f us after pd fell, expected 2.5", (now - pd_fall) / 1000.0));
          else if (lengths_on && legal(last_code))
            check(now - entered == length(last_code, fs_count) * Period,
                  $sformatf("%s lasted %0.3f cycles, expected %0d with fs_count %0d", name(last_code),
                            (now - entered) / Period, length(last_code, fs_count), fs_count));
        end
        if (step[0] === 1'b1 && last_code[0] !== 1'b1)
          check(last_code === Soft && step === Record,
                $sformatf("ready rose going from %s to %s, not as RECORD began", name(last_code),
                          name(step)));
        last_code = step;
        entered = now;
      end
    end
  end

  // the model's out as RECORD begins and 5 us into it
  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  task automatic check_out(input string when);
    real error_typical, error_offset;
    error_typical = out_typical - (u_typical.vref + u_typical.offset);
    error_offset = out_offset - (u_offset.vref + u_offset.offset);
    check(magnitude(error_typical) <= Band,
          $sformatf("typical channel's out %0.3f mV from its DC level %s", error_typical * 1e3, when));
    if (fs_count >= FsBench)
      check(magnitude(error_offset) <= Band,
            $sformatf("offset channel's out %0.3f mV from its DC level %s", error_offset * 1e3, when));
  endtask

  always @(posedge ready) begin
    check_out("as ready rose");
    #(5 * Period);
    if (ready === 1'b1) check_out("5 us after ready rose");
  end

  // stimulus helpers
  task automatic wait_for(input logic [5:0] target, input int limit);
    int count = 0;
    while (code !== target && count < limit) begin
      @(posedge clk);
      #1;
      count++;
    end
    check(code === target, $sformatf("%s not reached within %0d cycles", name(target), limit));
  endtask

  task automatic stop_clock;
    clock_on = 1'b0;
    if (clk) @(negedge clk);
  endtask

  // a full wake with every state's length checked
  task automatic wake(input logic [7:0] settle_count);
    pd = 1'b1;
    repeat (3) @(posedge clk);
    fs_count = settle_count;
    repeat (5) @(posedge clk);
    #1;
    check(code === Off, $sformatf("%s with pd high, expected OFF", name(code)));

    lengths_on = 1'b1;
    @(negedge clk);
    pd_fall = $realtime;
    pd = 1'b0;
    wait_for(Record, 2 + 8 + 256 + 4 + 56 + 4);
    repeat (20) @(posedge clk);
    #1;
    check(code === Record, $sformatf("%s after 20 cycles of RECORD, fs_count %0d", name(code), settle_count));
    lengths_on = 1'b0;
  endtask

  // pd or rst_n asserted inside one state, with the clock running or stopped
  task automatic clear_in(input logic [5:0] target, input bit by_reset, input bit clock_stopped);
    string what, signal_name, clock_state;
    signal_name = by_reset ? "rst_n" : "pd";
    clock_state = clock_stopped ? "stopped" : "running";
    what = $sformatf("%s in %s, clock %s", signal_name, name(target), clock_state);

    pd = 1'b1;
    repeat (3) @(posedge clk);
    fs_count = 8'd6;
    @(negedge clk);
    pd = 1'b0;

    // for OFF: inside the synchroniser's two cycles
    if (target === Off) begin
      @(posedge clk);
    end else begin
      wait_for(target, 2 + 8 + 6 + 4 + 56 + 4);
      @(posedge clk);
    end
    #(Period / 4);
    check(code === target, $sformatf("%s where %s was to be cleared", name(code), name(target)));

    if (clock_stopped) begin
      logic [5:0] held;
      stop_clock();
      held = code;
      check(held === target, $sformatf("%s as the clock stopped, expected %s", name(held), name(target)));
      #(3 * Period);
      check(code === held, $sformatf("%s moved to %s with the clock stopped", name(held), name(code)));
    end

    if (by_reset) rst_n = 1'b0;
    else          pd = 1'b1;
    #1;
    check(code === Off, $sformatf("%s after %s, expected OFF at once", name(code), what));
    #(3 * Period);
    check(code === Off, $sformatf("%s 3 us after %s, expected OFF", name(code), what));

    // released with the clock still stopped, it must wait for the clock; the next wake then
    // needs three edges through the synchroniser
    if (clock_stopped) begin
      rst_n = 1'b1;
      pd = 1'b0;
      #(5 * Period);
      check(code === Off, $sformatf("%s with the clock stopped after %s", name(code), what));
      clock_on = 1'b1;
      repeat (2) @(posedge clk);
      #1;
      check(code === Off, $sformatf("%s two edges after the clock restarted", name(code)));
      @(posedge clk);
      #1;
      check(code === Bias, $sformatf("%s three edges after the clock restarted", name(code)));
      wait_for(Record, 8 + 6 + 4 + 56 + 4);
    end else begin
      rst_n = 1'b1;
    end
    pd = 1'b1;
  endtask

  // test sequence
  logic [5:0] states [6] = '{Off, Bias, Settle, Release, Soft, Record};
  logic [7:0] counts [4] = '{8'd0, 8'd1, 8'd80, 8'd255};

  initial begin
    // reset alone, then power-down alone
    repeat (3) @(posedge clk);
    #1;
    check(code === Off, $sformatf("%s in reset, expected OFF", name(code)));
    @(negedge clk);
    pd = 1'b1;
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check(code === Off, $sformatf("%s with pd high, expected OFF", name(code)));

    // every state's length
    foreach (counts[index]) wake(counts[index]);

    // asynchronous entry into OFF from every state
    foreach (states[index]) begin
      clear_in(states[index], 1'b0, 1'b1);
      clear_in(states[index], 1'b0, 1'b0);
      clear_in(states[index], 1'b1, 1'b1);
      clear_in(states[index], 1'b1, 1'b0);
    end

    #(Period);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #50ms;
    $fatal(1, "seq bench did not finish in 50 ms of simulated time");
  end

endmodule
