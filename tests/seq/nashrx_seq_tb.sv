// nashrx_seq against a model of its wake-up sequence; +directed leaves out the random part
`timescale 1ns / 1ps

module nashrx_seq_tb;
  localparam realtime HALF = 250.0;  // 2 MHz clk
  localparam realtime SETTLE = 1.0;
  localparam realtime TOL = 0.5;
  localparam int SYNC = 2;
  localparam int HOLD = 16;
  localparam int SU1 = 3, SU2 = 4, SU3 = 7;  // clk cycles from en to each start-up phase
  localparam int RANDOM_CYCLES = 6000;
  localparam int SEED = 20261221;
  localparam int NSIG = 12;

  logic clk = 1'b0, pd, por, stopped;
  logic [2:0] code = 3'd0;
  wire ph, ck, en, hold_n, short_n, rdy;
  wire [2:0] g;
  wire [3:1] su;

  nashrx_seq dut (
      .clk(clk), .pd(pd), .por(por), .stopped(stopped), .code(code), .ph(ph), .ck(ck), .en(en),
      .hold_n(hold_n), .short_n(short_n), .g(g), .su(su), .rdy(rdy)
  );

  // model: rising clk edges since each release, counted up to a ceiling
  int n_clr = 0;   // since pd and por are both low
  int n_stop = 0;  // since stopped is low
  int n_hold = 0;  // since the hold count started
  logic gate_m = 1'b0;  // ph's gate, moved on falling clk only
  logic [2:0] g_m = 3'd0;

  function automatic int up(input int n);
    return n < 1000 ? n + 1 : n;
  endfunction

  function automatic logic clr_m();
    return pd | por;
  endfunction

  function automatic logic en_m();
    return !clr_m() && n_clr >= SYNC;
  endfunction

  // the hold count runs once en is up and the release of stopped is through its synchroniser
  function automatic logic counting_m();
    return en_m() && !stopped && n_stop >= SYNC;
  endfunction

  function automatic logic done_m();
    return counting_m() && n_hold >= HOLD;
  endfunction

  task automatic model_rise();
    logic counting;
    counting = counting_m();
    if (!clr_m()) n_clr = up(n_clr);
    if (!stopped) n_stop = up(n_stop);
    if (counting) n_hold = up(n_hold);
  endtask

  task automatic model_fall();
    if (!clr_m() && !stopped) gate_m = done_m();
    if (!clr_m()) g_m = code;
  endtask

  // pd and por clear everything; stopped clears all but en, the start-up phases and g
  task automatic model_async();
    if (clr_m()) begin
      n_clr  = 0;
      n_hold = 0;
      gate_m = 1'b0;
      g_m    = 3'd0;
    end
    if (stopped) begin
      n_stop = 0;
      n_hold = 0;
      gate_m = 1'b0;
    end
  endtask

  // check bookkeeping
  string name[NSIG] = '{"en", "hold_n", "short_n", "rdy", "ph", "ck", "g", "su1", "su2", "su3",
                        "ph_start", "ph_width"};
  int fail_count[NSIG];
  realtime fail_time[NSIG];
  string fail_note[NSIG];
  int failures = 0;
  int checks = 0;

  task automatic fail(input int id, input string note);
    failures++;
    if (fail_count[id] == 0) begin
      fail_time[id] = $realtime;
      fail_note[id] = note;
    end
    fail_count[id]++;
  endtask

  task automatic compare(input int id, input logic [2:0] dut_value, input logic [2:0] model_value);
    checks++;
    if (dut_value !== model_value)
      fail(id, $sformatf("dut %b, model %b", dut_value, model_value));
  endtask

  task automatic check();
    logic [3:1] su_m;
    su_m = {en_m() && n_clr >= SYNC + SU3, en_m() && n_clr >= SYNC + SU2,
            en_m() && n_clr >= SYNC + SU1};
    compare(0, en, en_m());
    compare(1, hold_n, done_m());
    compare(2, short_n, done_m());
    compare(3, rdy, done_m());
    compare(4, ph, clk & gate_m);
    compare(5, ck, clk & en_m());
    compare(6, g, g_m);
    compare(7, su[1], su_m[1]);
    compare(8, su[2], su_m[2]);
    compare(9, su[3], su_m[3]);
  endtask

  realtime t_clk_rise = -1.0e9, t_clk_fall = -1.0e9, t_clear = -1.0e9, t_ph_rise = -1.0e9;

  // clock: an edge at every slot boundary while clk_on, checks after each edge and mid-slot
  logic clk_on = 1'b1;
  int slot = 0;
  initial begin
    #(HALF);
    forever begin
      slot++;
      if (clk_on) begin
        if (clk) t_clk_fall = $realtime;
        else t_clk_rise = $realtime;
        clk = ~clk;
        if (clk) model_rise();
        else model_fall();
      end
      #(SETTLE) check();
      #(HALF / 2 - SETTLE) check();
      #(HALF / 2);
    end
  end

  // every ph pulse starts on a rising clk and lasts its high phase, unless a clear cuts it
  logic ph_last = 1'b0;
  int ph_pulses = 0, rdy_rises = 0;
  always @(posedge rdy) rdy_rises++;
  always @(ph) begin
    if (ph === 1'b1 && ph_last !== 1'b1) begin
      t_ph_rise = $realtime;
      ph_pulses++;
      checks++;
      if ($realtime - t_clk_rise > TOL || clk !== 1'b1)
        fail(10, $sformatf("ph rose %.1f ns after clk", $realtime - t_clk_rise));
    end else if (ph !== 1'b1 && ph_last === 1'b1 && !(pd || por || stopped) &&
                 $realtime - t_clear > TOL) begin
      checks++;
      if ($realtime - t_clk_fall > TOL)
        fail(11, $sformatf("ph fell %.1f ns after clk", $realtime - t_clk_fall));
      else if ((($realtime - t_ph_rise) - (t_clk_fall - t_clk_rise)) > TOL ||
               (($realtime - t_ph_rise) - (t_clk_fall - t_clk_rise)) < -TOL)
        fail(11, $sformatf("ph pulse %.1f ns, clk high %.1f ns", $realtime - t_ph_rise,
                           t_clk_fall - t_clk_rise));
    end
    ph_last = ph;
  end

  // stimulus: events at an offset inside a slot, never at a clock edge
  task automatic next_slot(input realtime offset);
    #((slot + 1) * HALF + offset - $realtime);
  endtask

  task automatic in_phase(input logic level, input realtime offset);
    next_slot(offset);
    while (clk !== level) next_slot(offset);
  endtask

  task automatic cycles(input int n);
    repeat (2 * n) next_slot(100.0);
  endtask

  task automatic apply(input logic pd_v, input logic por_v, input logic stopped_v);
    if ((pd_v && !pd) || (por_v && !por) || (stopped_v && !stopped)) t_clear = $realtime;
    pd = pd_v;
    por = por_v;
    stopped = stopped_v;
    model_async();
    #(SETTLE) check();
  endtask

  task automatic set_code(input logic [2:0] value);
    code = value;
    #(SETTLE) check();
  endtask

  // release measured on the DUT alone
  int en_cycles = -1, rdy_cycles = -1;
  task automatic measure_release();
    int n;
    n = 0;
    while (en !== 1'b1 && n < 10) begin
      @(posedge clk);
      n++;
      #(SETTLE);
    end
    en_cycles = n;
    n = 0;
    while (rdy !== 1'b1 && n < 40) begin
      @(posedge clk);
      n++;
      #(SETTLE);
    end
    rdy_cycles = n;
  endtask

  task automatic clock_stop(input logic level, input int halves_before_watch,
                            input int halves_stopped, input int halves_to_release);
    in_phase(level, 100.0);
    clk_on = 1'b0;
    repeat (halves_before_watch) next_slot(60.0);
    apply(pd, por, 1'b1);
    repeat (halves_stopped) next_slot(60.0);
    clk_on = 1'b1;
    repeat (halves_to_release) next_slot(170.0);
    apply(pd, por, 1'b0);
  endtask

  int seed = SEED;
  function automatic int pick(input int n);
    int r;
    r = $random(seed);
    return (r < 0 ? -r : r) % n;
  endfunction

  // clear of the mid-slot check at HALF / 2
  function automatic realtime offset();
    int o;
    o = 30 + pick(180);
    return o < 115 ? o : o + 20;
  endfunction

  initial begin
    // power-up: por and pd high, the clock running
    apply(1'b1, 1'b1, 1'b0);
    cycles(3);
    in_phase(1'b0, 80.0);
    apply(1'b1, 1'b0, 1'b0);
    cycles(2);

    // release in the high phase, code changes while running
    in_phase(1'b1, 120.0);
    apply(1'b0, 1'b0, 1'b0);
    measure_release();
    $display("en_cycles = %0d", en_cycles);
    $display("rdy_cycles = %0d", rdy_cycles);
    cycles(2);
    in_phase(1'b1, 40.0);
    set_code(3'd7);
    in_phase(1'b0, 200.0);
    set_code(3'd4);
    in_phase(1'b0, 40.0);
    set_code(3'd2);
    in_phase(1'b1, 210.0);
    set_code(3'd5);
    cycles(2);

    // pd in a ph pulse, released in the low phase
    in_phase(1'b1, 100.0);
    apply(1'b1, 1'b0, 1'b0);
    cycles(3);
    in_phase(1'b0, 130.0);
    apply(1'b0, 1'b0, 1'b0);
    cycles(22);

    // por alone
    in_phase(1'b0, 70.0);
    apply(1'b0, 1'b1, 1'b0);
    cycles(2);
    in_phase(1'b1, 180.0);
    apply(1'b0, 1'b0, 1'b0);
    cycles(22);

    // stopped while the clock runs
    in_phase(1'b1, 90.0);
    apply(1'b0, 1'b0, 1'b1);
    cycles(1);
    in_phase(1'b0, 150.0);
    apply(1'b0, 1'b0, 1'b0);
    cycles(22);

    // clock stops high, then low, the watch firing after 1 us and releasing after the return
    clock_stop(1'b1, 4, 6, 3);
    cycles(22);
    clock_stop(1'b0, 4, 6, 2);
    cycles(22);

    // a short pause that the watch does not see
    in_phase(1'b0, 100.0);
    clk_on = 1'b0;
    repeat (3) next_slot(100.0);
    clk_on = 1'b1;
    cycles(4);

    // pd while the clock is stopped, released before the clock returns; code moved meanwhile
    in_phase(1'b1, 100.0);
    clk_on = 1'b0;
    next_slot(50.0);
    apply(1'b1, 1'b0, 1'b1);
    next_slot(50.0);
    set_code(3'd6);
    next_slot(50.0);
    apply(1'b0, 1'b0, 1'b1);
    next_slot(50.0);
    clk_on = 1'b1;
    cycles(1);
    apply(1'b0, 1'b0, 1'b0);
    cycles(22);

    // pd again inside the synchroniser, then inside the hold count; por while stopped
    in_phase(1'b0, 100.0);
    apply(1'b1, 1'b0, 1'b0);
    cycles(1);
    apply(1'b0, 1'b0, 1'b0);
    in_phase(1'b1, 60.0);
    apply(1'b1, 1'b0, 1'b0);
    in_phase(1'b0, 60.0);
    apply(1'b0, 1'b0, 1'b0);
    cycles(10);
    apply(1'b1, 1'b0, 1'b0);
    cycles(1);
    apply(1'b0, 1'b0, 1'b0);
    cycles(22);
    apply(1'b0, 1'b0, 1'b1);
    cycles(1);
    apply(1'b0, 1'b1, 1'b1);
    cycles(1);
    apply(1'b0, 1'b1, 1'b0);
    cycles(1);
    apply(1'b0, 1'b0, 1'b0);
    cycles(22);

    // random part: fixed seed and length
    if (!$test$plusargs("directed")) begin : random_part
      int last;
      last = slot + 2 * RANDOM_CYCLES;
      while (slot < last) begin
        repeat (pick(60)) begin
          next_slot(offset());
          if (pick(6) == 0) set_code(pick(8));
        end
        case (pick(6))
          0, 1: begin  // pd or por pulse
            next_slot(offset());
            if (pick(2) == 0) apply(1'b1, por, stopped);
            else apply(pd, 1'b1, stopped);
            repeat (pick(8)) next_slot(offset());
            if (pick(2) == 0) apply(pd, 1'b0, stopped);
            if (pick(3) == 0) next_slot(offset());
            apply(1'b0, 1'b0, stopped);
          end
          2: begin  // both, overlapping
            next_slot(offset());
            apply(1'b1, por, stopped);
            repeat (pick(3)) next_slot(offset());
            apply(pd, 1'b1, stopped);
            repeat (pick(3)) next_slot(offset());
            apply(1'b0, por, stopped);
            repeat (pick(3)) next_slot(offset());
            apply(pd, 1'b0, stopped);
          end
          3: begin  // stopped while the clock runs
            next_slot(offset());
            apply(pd, por, 1'b1);
            repeat (pick(6)) next_slot(offset());
            apply(pd, por, 1'b0);
          end
          4: begin  // clock stop, the watch firing or not
            next_slot(offset());
            clk_on = 1'b0;
            repeat (pick(12)) next_slot(offset());
            if (pick(4) != 0) apply(pd, por, 1'b1);
            repeat (pick(8)) next_slot(offset());
            if (pick(4) == 0) set_code(pick(8));
            clk_on = 1'b1;
            repeat (pick(4)) next_slot(offset());
            apply(pd, por, 1'b0);
          end
          default: begin  // a short pd inside the release
            repeat (pick(40)) next_slot(offset());
            apply(1'b1, por, stopped);
            next_slot(offset());
            apply(1'b0, por, stopped);
          end
        endcase
      end
      apply(1'b0, 1'b0, 1'b0);
      cycles(22);
    end

    for (int id = 0; id < NSIG; id++)
      if (fail_count[id] > 0)
        $display("failed %s: %0d checks, first at %.1f ns (%s)", name[id], fail_count[id],
                 fail_time[id], fail_note[id]);
    $display("ph_pulses = %0d", ph_pulses);
    $display("rdy_rises = %0d", rdy_rises);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
