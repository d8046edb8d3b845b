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
  // Drop is RECORD with ready fallen, the first step of the way back after a change of hp
  localparam logic [5:0] Off     = 6'b011110;
  localparam logic [5:0] Bias    = 6'b111110;
  localparam logic [5:0] Settle  = 6'b101110;
  localparam logic [5:0] Release = 6'b100110;
  localparam logic [5:0] Soft    = 6'b100010;
  localparam logic [5:0] Record  = 6'b100001;
  localparam logic [5:0] Drop    = 6'b100000;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       hp = 1'b0;
  logic [7:0] fs_count = 8'd80;
  logic       en, park, fs_r, fs_c, fs_m, hp_on, ready;
  real        tissue = 0.0;  // quiet tissue
  real        out_typical, out_offset;

  // 1 MHz clock; a stopped clock rests low
  always begin
    #(Period / 2);
    if (clock_on || clk) clk = ~clk;
  end

  juramp_seq u_seq (
    .clk, .rst_n, .pd, .hp, .fs_count,
    .en, .park, .fs_r, .fs_c, .fs_m, .hp_on, .ready
  );

  // two channels on the same switches
  juramp_channel u_typical (
    .en, .park, .fs_r, .fs_c, .fs_m, .hp(hp_on), .tissue, .out(out_typical)
  );

  juramp_channel #(.offset(Offset)) u_offset (
    .en, .park, .fs_r, .fs_c, .fs_m, .hp(hp_on), .tissue, .out(out_offset)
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
      Drop:    return "RECORD with ready low";
      default: return $sformatf("code %b", value);
    endcase
  endfunction

  function automatic bit legal(input logic [5:0] value);
    return value === Off || value === Bias || value === Settle || value === Release ||
           value === Soft || value === Record || value === Drop;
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

  // the way back: ready falls, then fs_m, fs_c and fs_r close one a cycle
  function automatic logic [5:0] way_back(input logic [5:0] value);
    case (value)
      Record:  return Drop;
      Drop:    return Soft;
      Soft:    return Release;
      Release: return Settle;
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
  // the switches are en, park, fs_r, fs_c, fs_m and hp_on
  function automatic int switches_changed(input logic [5:0] old_code, input logic old_hp_on,
                                          input logic [5:0] new_code, input logic new_hp_on);
    int changed = 0;
    for (int bit_index = 1; bit_index < 6; bit_index++)
      if (old_code[bit_index] !== new_code[bit_index]) changed++;
    if (old_hp_on !== new_hp_on) changed++;
    return changed;
  endfunction

  // synchronised hp
  // the same two flops as the sequencer's; hp changes away from rising edges, so both agree
  // sampled is the value that the last rising edge saw
  logic [1:0] hp_sync;
  logic       hp_sampled;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) hp_sync <= 2'b00;
    else        hp_sync <= {hp_sync[0], hp};
  end

  always @(posedge clk) hp_sampled <= hp_sync[1];

  // sequence monitor
  // an output decoded through logic can settle over several delta cycles, so each change is
  // judged 10 ps later, once its time step has settled
  logic [5:0] last_code = 6'bxxxxxx;
  logic       last_hp_on = 1'bx;
  realtime    entered = 0.0;
  realtime    settle_from = 0.0;
  realtime    pd_fall = 0.0;
  realtime    ready_fall = 0.0;
  realtime    ready_rise = 0.0;
  realtime    hp_on_change = 0.0;
  bit         lengths_on = 1'b0;
  bit         judging = 1'b0;
  bit         returning = 1'b0;

  always @(code or hp_on) begin
    if (!judging) begin
      realtime now;
      logic [5:0] step;
      logic       step_hp_on;
      bit         forward, backward;
      int         changed;
      judging = 1'b1;
      now = $realtime;
      #0.01;
      judging = 1'b0;
      step = code;
      step_hp_on = hp_on;
      changed = switches_changed(last_code, last_hp_on, step, step_hp_on);

      // mode switch
      if (step_hp_on !== last_hp_on && last_hp_on !== 1'bx) begin
        if (rst_n === 1'b0)
          check(step === Off && step_hp_on === 1'b0,
                $sformatf("hp_on %b and %s in reset", step_hp_on, name(step)));
        else
          check(step === last_code && (step === Off || step === Settle),
                $sformatf("hp_on changed going from %s to %s", name(last_code), name(step)));
        hp_on_change = now;
        if (step === Settle) settle_from = now;
      end

      if (step !== last_code) begin
        check(legal(step), $sformatf("%s after %s is not a state", name(step), name(last_code)));
        if (step === Off) begin
          check(pd === 1'b1 || rst_n === 1'b0,
                $sformatf("OFF entered from %s with pd and rst_n released", name(last_code)));
          returning = 1'b0;
        end else if (legal(step)) begin
          forward = !returning && step === successor(last_code);
          backward = step === way_back(last_code);
          check(forward || backward, $sformatf("%s follows %s", name(step), name(last_code)));
          check(changed == ((step === Drop) ? 0 : 1),
                $sformatf("%0d switches changed from %s to %s", changed, name(last_code), name(step)));
          if (forward && last_code === Off) begin
            if (lengths_on)
              check(now - pd_fall == 2.5 * Period,
                    $sformatf("BIAS began %0.3f us after pd fell, expected 2.5", (now - pd_fall) / 1000.0));
          end else if (forward) begin
            realtime from;
            from = (last_code === Settle) ? settle_from : entered;
            check(now - from == length(last_code, fs_count) * Period,
                  $sformatf("%s lasted %0.3f cycles, expected %0d with fs_count %0d", name(last_code),
                            (now - from) / Period, length(last_code, fs_count), fs_count));
          end
          if (backward && returning)
            check(now - entered == Period,
                  $sformatf("%s lasted %0.3f cycles on the way back, expected 1", name(last_code),
                            (now - entered) / Period));
          if (backward) returning = (step !== Settle);
        end
        if (step[0] === 1'b1 && last_code[0] !== 1'b1) begin
          check(last_code === Soft && step === Record,
                $sformatf("ready rose going from %s to %s, not as RECORD began", name(last_code),
                          name(step)));
          check(step_hp_on === hp_sampled,
                $sformatf("ready rose with hp_on %b, synchronised hp %b", step_hp_on, hp_sampled));
          ready_rise = now;
        end
        if (step[0] !== 1'b1 && last_code[0] === 1'b1) ready_fall = now;
        last_code = step;
        entered = now;
        if (step === Settle) settle_from = now;
      end
      last_hp_on = step_hp_on;
    end
  end

  // response to a change of hp
  // judged 1 ns after each rising edge from the values that the edge sampled
  always @(posedge clk) begin
    logic [5:0] was;
    logic       was_hp_on, synchronised;
    bit         was_returning, pending, parked;
    was = code;
    was_hp_on = hp_on;
    was_returning = returning;
    synchronised = hp_sync[1];
    pending = synchronised !== was_hp_on;
    parked = pd;
    #1;
    if (rst_n === 1'b1 && pd === parked && was_hp_on !== 1'bx) begin
      case (was)
        Off:
          if (code === Off)
            check(hp_on === synchronised, $sformatf("hp_on %b in OFF, synchronised hp %b", hp_on, synchronised));
          else
            check(hp_on === was_hp_on, "hp_on changed as OFF ended");
        Settle:
          if (pending)
            check(code === Settle && hp_on === synchronised,
                  $sformatf("%s with hp_on %b after a change of hp in SETTLE", name(code), hp_on));
        Release:
          if (!was_returning)
            check(pending == (code === Settle),
                  $sformatf("%s after RELEASE, hp change pending %0d", name(code), pending));
        Soft:
          if (!was_returning)
            check(pending == (code === Release),
                  $sformatf("%s after SOFT, hp change pending %0d", name(code), pending));
        Record:
          check(code === (pending ? Drop : Record),
                $sformatf("%s after RECORD, hp change pending %0d", name(code), pending));
        default: ;
      endcase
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

  // RECORD in the mode of hp
  task automatic wait_for_mode(input int limit);
    int count = 0;
    while ((code !== Record || hp_on !== hp) && count < limit) begin
      @(posedge clk);
      #1;
      count++;
    end
    check(code === Record && hp_on === hp,
          $sformatf("%s with hp_on %b, not RECORD with hp %b within %0d cycles", name(code), hp_on, hp, limit));
  endtask

  task automatic stop_clock;
    clock_on = 1'b0;
    if (clk) @(negedge clk);
  endtask

  task automatic power_down(input logic [7:0] settle_count);
    pd = 1'b1;
    repeat (3) @(posedge clk);
    fs_count = settle_count;
    repeat (5) @(posedge clk);
    #1;
    check(code === Off, $sformatf("%s with pd high, expected OFF", name(code)));
  endtask

  task automatic release_pd;
    @(negedge clk);
    pd_fall = $realtime;
    pd = 1'b0;
  endtask

  // a full wake with every state's length checked
  task automatic wake(input logic [7:0] settle_count);
    power_down(settle_count);
    lengths_on = 1'b1;
    release_pd();
    wait_for(Record, 2 + 8 + 256 + 4 + 56 + 4);
    repeat (20) @(posedge clk);
    #1;
    check(code === Record, $sformatf("%s after 20 cycles of RECORD, fs_count %0d", name(code), settle_count));
    check(hp_on === hp, $sformatf("hp_on %b in RECORD with hp %b", hp_on, hp));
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

  // hp toggled in OFF: taken through the synchroniser while the clock runs, held while it stops
  task automatic hp_in_off;
    logic held;
    power_down(8'd6);
    @(negedge clk);
    hp = ~hp;
    repeat (2) @(posedge clk);
    #1;
    check(hp_on !== hp, "hp_on followed hp in OFF within two edges");
    @(posedge clk);
    #1;
    check(hp_on === hp, "hp_on did not follow hp in OFF on the third edge");

    stop_clock();
    held = hp_on;
    hp = ~hp;
    #(5 * Period);
    check(hp_on === held, "hp_on moved in OFF with the clock stopped");
    check(code === Off, $sformatf("%s in OFF with the clock stopped", name(code)));
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check(hp_on === hp, "hp_on did not follow hp in OFF three edges after the clock restarted");

    // a wake in the mode taken in OFF
    lengths_on = 1'b1;
    release_pd();
    wait_for(Record, 2 + 8 + 6 + 4 + 56 + 4);
    check(hp_on === hp, $sformatf("hp_on %b at ready with hp %b", hp_on, hp));
    lengths_on = 1'b0;
  endtask

  // hp toggled some cycles into a wake state; the monitor judges the rest
  task automatic hp_in(input logic [5:0] target, input int cycles_in, input logic [7:0] settle_count);
    power_down(settle_count);
    release_pd();
    wait_for(target, 2 + 8 + 256 + 4 + 56 + 4);
    repeat (cycles_in) @(posedge clk);
    @(negedge clk);
    check(code === target, $sformatf("%s where hp was to change in %s", name(code), name(target)));
    hp = ~hp;
    wait_for_mode(4 + 8 + 256 + 4 + 56 + 4);
    repeat (10) @(posedge clk);
    #1;
    check(code === Record && hp_on === hp,
          $sformatf("%s with hp_on %b after hp changed in %s", name(code), hp_on, name(target)));
  endtask

  // hp toggled in RECORD, with the timing of ready's fall and rise checked
  // a second toggle after second_at cycles (0 for none)
  task automatic hp_in_record(input logic [7:0] settle_count, input int second_at, input bit taken);
    realtime changed;
    logic    start_hp_on;
    power_down(settle_count);
    release_pd();
    wait_for(Record, 2 + 8 + 256 + 4 + 56 + 4);
    repeat (5) @(posedge clk);
    start_hp_on = hp_on;
    @(negedge clk);
    changed = $realtime;
    hp = ~hp;
    if (second_at > 0)
      fork
        begin
          repeat (second_at) @(negedge clk);
          hp = ~hp;
        end
      join_none
    wait_for(Drop, 4);
    check(ready_fall - changed == 2.5 * Period,
          $sformatf("ready fell %0.3f cycles after hp changed, expected 2.5", (ready_fall - changed) / Period));
    wait_for(Record, 4 + 3 * (256 + 4) + 56 + 4);
    #1;
    if (second_at == 0) begin
      check(hp_on_change - changed == 6.5 * Period,
            $sformatf("hp_on changed %0.3f cycles after hp, expected 6.5", (hp_on_change - changed) / Period));
      check(ready_rise - ready_fall == (length(Settle, settle_count) + 64) * Period,
            $sformatf("ready low for %0.3f cycles, expected %0d", (ready_rise - ready_fall) / Period,
                      length(Settle, settle_count) + 64));
    end
    check((hp_on !== start_hp_on) == taken,
          $sformatf("hp_on %b after the change in RECORD, was %b", hp_on, start_hp_on));
    repeat (10) @(posedge clk);
    #1;
    check(code === Record, $sformatf("%s 10 cycles after ready rose again", name(code)));
  endtask

  // a pulse of hp between two rising edges is never sampled
  task automatic hp_glitch;
    @(posedge clk);
    #(Period / 5);
    hp = ~hp;
    #(Period / 2);
    hp = ~hp;
    repeat (5) @(posedge clk);
    #1;
    check(code === Record, $sformatf("%s after a pulse of hp between two edges", name(code)));
  endtask

  // pd or rst_n during a re-run goes to OFF at once
  task automatic clear_in_rerun(input logic [5:0] target, input bit by_reset);
    logic held_hp_on;
    power_down(8'd6);
    release_pd();
    wait_for(Record, 2 + 8 + 6 + 4 + 56 + 4);
    @(negedge clk);
    hp = ~hp;
    wait_for(Drop, 4);
    if (target !== Drop) wait_for(target, 4);
    #(Period / 4);
    held_hp_on = hp_on;
    if (by_reset) rst_n = 1'b0;
    else          pd = 1'b1;
    #1;
    check(code === Off, $sformatf("%s after %s in the re-run's %s, expected OFF at once", name(code),
                                  by_reset ? "rst_n" : "pd", name(target)));
    if (by_reset) check(hp_on === 1'b0, "hp_on not cleared by rst_n");
    else          check(hp_on === held_hp_on, "hp_on moved as pd rose");
    #(3 * Period);
    rst_n = 1'b1;
    pd = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(code === Off && hp_on === hp, $sformatf("%s with hp_on %b in OFF, hp %b", name(code), hp_on, hp));
  endtask

  // test sequence
  logic [5:0] states [6] = '{Off, Bias, Settle, Release, Soft, Record};
  logic [5:0] rerun [3] = '{Drop, Soft, Settle};
  logic [7:0] counts [4] = '{8'd0, 8'd1, 8'd80, 8'd255};

  initial begin
    // reset alone, then power-down alone
    repeat (3) @(posedge clk);
    #1;
    check(code === Off, $sformatf("%s in reset, expected OFF", name(code)));
    check(hp_on === 1'b0, $sformatf("hp_on %b in reset, expected 0", hp_on));
    @(negedge clk);
    pd = 1'b1;
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check(code === Off, $sformatf("%s with pd high, expected OFF", name(code)));

    // every state's length, in both modes
    foreach (counts[index]) wake(counts[index]);
    hp = 1'b1;
    wake(8'd80);
    hp = 1'b0;
    wake(8'd80);

    // asynchronous entry into OFF from every state
    foreach (states[index]) begin
      clear_in(states[index], 1'b0, 1'b1);
      clear_in(states[index], 1'b0, 1'b0);
      clear_in(states[index], 1'b1, 1'b1);
      clear_in(states[index], 1'b1, 1'b0);
    end

    // hp changed in every state
    hp_in_off();
    hp_in(Bias, 0, 8'd6);
    hp_in(Bias, 6, 8'd6);
    hp_in(Settle, 0, 8'd6);
    hp_in(Settle, 3, 8'd6);
    hp_in(Settle, 3, 8'd80);
    hp_in(Release, 0, 8'd6);
    hp_in(Release, 2, 8'd6);
    hp_in(Soft, 0, 8'd6);
    hp_in(Soft, 50, 8'd6);
    hp_in(Soft, 52, 8'd6);
    hp_in(Soft, 54, 8'd6);
    hp_in_record(8'd80, 0, 1'b1);
    hp_in_record(8'd80, 0, 1'b1);
    hp_in_record(8'd0, 0, 1'b1);
    hp_in_record(8'd255, 0, 1'b1);

    // twice quickly: back before the synchroniser, back on the way back, and again in SETTLE
    hp_in_record(8'd6, 1, 1'b0);
    hp_in_record(8'd6, 4, 1'b0);
    hp_in_record(8'd6, 10, 1'b0);
    hp_in_record(8'd6, 30, 1'b0);
    hp_glitch();

    // pd and rst_n during a re-run
    foreach (rerun[index]) begin
      clear_in_rerun(rerun[index], 1'b0);
      clear_in_rerun(rerun[index], 1'b1);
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
