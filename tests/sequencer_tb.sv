// ============================================================================
// sequencer_tb.sv  Self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

  localparam int    N_ENTER  = 32;
  localparam int    N_SETTLE = 16;
  localparam int    N_WAKE   = 2;
  localparam int    SEED     = 1729;
  localparam int    RANDOM_CYCLES = 4000;
  localparam real   HALF     = 10.0;

  // --------------------------------------------------------------------------
  // Stimulus and device
  // --------------------------------------------------------------------------

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n = 1'b0;
  logic ret = 1'b0;
  logic deep = 1'b0;
  logic trip = 1'b0;
  logic en = 1'b0;
  logic we = 1'b0;

  logic hdr_n, psw_n, iso, prst_n, drop, settle, lvl, ready;

  sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .ret    (ret),
    .deep   (deep),
    .trip   (trip),
    .hdr_n  (hdr_n),
    .psw_n  (psw_n),
    .iso    (iso),
    .prst_n (prst_n),
    .drop   (drop),
    .settle (settle),
    .lvl    (lvl),
    .ready  (ready)
  );

  initial begin
    forever begin
      #(HALF);
      clk = clk_run ? ~clk : 1'b0;
    end
  end

  int failures = 0;
  int edges = 0;
  int checks = 0;

  always @(posedge clk) edges++;

  task automatic fail(input string message);
    failures++;
    if (failures <= 40) $display("FAIL %0t ns: %s", $time, message);
  endtask

  // --------------------------------------------------------------------------
  // Entry comparator
  // --------------------------------------------------------------------------
  // trip rises trip_delay cycles after drop, 3 ns past the falling clock
  // edge, and is held until drop falls, as the rail latches it.

  int trip_delay = -1;

  always @(posedge drop) begin
    if (trip_delay >= 0) begin : comparator
      repeat (trip_delay) @(posedge clk);
      @(negedge clk);
      #3 if (drop) trip = 1'b1;
    end
  end

  always @(negedge drop) begin
    disable comparator;
    trip = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Periphery power
  // --------------------------------------------------------------------------
  // While psw_n is high VDDP is off, so every net driven from the VDDP
  // domain is forced unknown. The always-on outputs must stay known, and
  // the counter must restart cleanly once VDDP returns.

  always @(psw_n) begin
    if (psw_n === 1'b1) begin
      force dut.pending = 1'bx;
      force dut.dropped = 1'bx;
      force dut.done    = 1'bx;
`ifndef GATE
      force dut.counter.trip_meta = 1'bx;
      force dut.counter.trip_seen = 1'bx;
      force dut.counter.count     = 'x;
`endif
    end else begin
      release dut.pending;
      release dut.dropped;
      release dut.done;
`ifndef GATE
      release dut.counter.trip_meta;
      release dut.counter.trip_seen;
      release dut.counter.count;
`endif
    end
  end

  // --------------------------------------------------------------------------
  // Always-on clock gate
  // --------------------------------------------------------------------------
  // The core flops run from dut.core_clk, which the gate holds high in RETAIN
  // while ret is high. Every rising edge of it must be a rising edge of clk,
  // so that no edge races the next-state logic; held_toggles counts its
  // changes over a stretch of retention with the clock running.

  realtime clk_rise_at = -1.0;
  int      held_toggles = 0;
  bit      held_watch = 1'b0;

  always @(posedge clk) clk_rise_at = $realtime;

  always @(posedge dut.core_clk) begin
    checks++;
    if (dut.core_clk === 1'b1 && $realtime != clk_rise_at)
      fail($sformatf("core clock edge %0.1f ns after the clk edge", $realtime - clk_rise_at));
  end

  always @(dut.core_clk) if (held_watch) held_toggles++;

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------

  typedef enum {M_ACTIVE, M_DRAIN, M_DROP, M_SETTLE, M_RETAIN, M_WAKE1, M_WAKE2} mode_t;

  mode_t mode = M_WAKE1;
  int    count = 0;
  bit    meta = 1'b0;
  bit    seen = 1'b0;
  bit    model_lvl = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode      <= M_WAKE1;
      model_lvl <= 1'b0;
      count     <= 0;
      meta      <= 1'b0;
      seen      <= 1'b0;
    end else begin
      meta <= (mode == M_WAKE1) ? 1'b0 : trip;
      seen <= (mode == M_WAKE1) ? 1'b0 : meta;
      case (mode)
        M_ACTIVE: if (ret) mode <= M_DRAIN;
        M_DRAIN:
          if (ret) begin
            mode      <= M_DROP;
            model_lvl <= deep;
            count     <= 0;
          end else begin
            mode <= M_WAKE1;
          end
        M_DROP:
          if (!ret) mode <= M_WAKE1;
          else if (seen || count == N_ENTER - 1) begin
            mode  <= M_SETTLE;
            count <= 0;
          end else count <= count + 1;
        M_SETTLE:
          if (!ret) mode <= M_WAKE1;
          else if (count == N_SETTLE - 1) mode <= M_RETAIN;
          else count <= count + 1;
        M_RETAIN: if (!ret) mode <= M_WAKE1;
        M_WAKE1:  mode <= M_WAKE2;
        M_WAKE2:  mode <= M_ACTIVE;
      endcase
    end
  end

  // Expected outputs: ready iso hdr_n psw_n prst_n drop settle
  function automatic logic [6:0] expected(input mode_t m);
    case (m)
      M_ACTIVE: return 7'b1000100;
      M_DRAIN:  return 7'b0000100;
      M_DROP:   return 7'b0110111;
      M_SETTLE: return 7'b0110101;
      M_RETAIN: return 7'b0111100;
      M_WAKE1:  return 7'b0100000;
      default:  return 7'b0100100;
    endcase
  endfunction

  task automatic compare(input string where);
    logic [6:0] outputs;
    outputs = {ready, iso, hdr_n, psw_n, prst_n, drop, settle};
    checks++;
    if ((^{outputs, lvl}) === 1'bx)
      fail($sformatf("%s: unknown output %b lvl %b", where, outputs, lvl));
    else if (outputs !== expected(mode))
      fail($sformatf("%s: %s expects %b, outputs %b", where, mode.name(), expected(mode), outputs));
    else if (lvl !== model_lvl)
      fail($sformatf("%s: lvl %b, expected %b", where, lvl, model_lvl));
  endtask

  bit model_on = 1'b0;

  always @(posedge clk) begin
    #5;
    if (model_on) compare("cycle");
  end

  // --------------------------------------------------------------------------
  // Output edge log
  // --------------------------------------------------------------------------
  // Each change is logged 10 ps late, so that a zero-delay gate netlist
  // cannot race the edge counter.

  int ready_fall, ready_rise, iso_rise, iso_fall, psw_rise;
  int drop_rise, drop_fall, settle_fall, prst_fall, prst_rise, trip_edge;

  always @(negedge ready)  #0.01 ready_fall  = edges;
  always @(posedge ready)  #0.01 ready_rise  = edges;
  always @(posedge iso)    #0.01 iso_rise    = edges;
  always @(negedge iso)    #0.01 iso_fall    = edges;
  always @(posedge psw_n)  #0.01 psw_rise    = edges;
  always @(posedge drop)   #0.01 drop_rise   = edges;
  always @(negedge drop)   #0.01 drop_fall   = edges;
  always @(negedge settle) #0.01 settle_fall = edges;
  always @(negedge prst_n) #0.01 prst_fall   = edges;
  always @(posedge prst_n) #0.01 prst_rise   = edges;
  always @(posedge trip)   #0.01 trip_edge   = edges;

  task automatic expect_count(input string what, input int got, input int want);
    checks++;
    if (got != want) fail($sformatf("%s: %0d cycles, expected %0d", what, got, want));
  endtask

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  // Releases rst_n and checks the wake steps that follow.
  task automatic reset_and_wake();
    int release_edge;
    @(negedge clk);
    rst_n = 1'b0;
    ret   = 1'b0;
    #1;
    compare("in reset");
    cycles(2);
    rst_n = 1'b1;
    model_on = 1'b1;
    release_edge = edges;
    wait (ready === 1'b1);
    #1;
    expect_count("rst_n release to ready", ready_rise - release_edge, N_WAKE);
    expect_count("prst_n low after release", prst_rise - release_edge, 1);
    cycles(1);
  endtask

  // Requests entry with ret on edge E and returns E.
  task automatic request_entry(input logic level, input int trip_cycles, output int entry_edge);
    trip_delay = trip_cycles;
    @(negedge clk);
    ret  = 1'b1;
    deep = level;
    @(posedge clk);
    #1;
    entry_edge = edges;
    checks++;
    if (ready !== 1'b0 || iso !== 1'b0 || hdr_n !== 1'b0 || drop !== 1'b0)
      fail("ret edge: ready must fall alone");
    @(posedge clk);
    #1;
    checks++;
    if (iso !== 1'b1 || hdr_n !== 1'b1 || drop !== 1'b1 || settle !== 1'b1 || lvl !== level)
      fail("edge after ret: iso, hdr_n, drop, settle and lvl must be set");
    @(negedge clk);
    deep = ~level;
  endtask

  // Wakes with ret low on the next edge W and checks the wake steps.
  task automatic wake(input string what);
    @(negedge clk);
    ret = 1'b0;
    wake_steps(what);
  endtask

  // Wakes with ret falling the given time after a rising clk edge, so that
  // the wake edge W is the next rising edge: 0.5 ns is the hold time, while
  // clk is high, and 2 * HALF - 1 ns the setup time, while clk is low. The
  // first rising edge of the core clock after the request must be W.
  task automatic wake_after_edge(input string what, input realtime delay);
    realtime request;
    realtime first_core_edge;
    @(posedge clk);
    #(delay);
    ret = 1'b0;
    request = $realtime;
    fork
      begin
        @(posedge dut.core_clk);
        first_core_edge = $realtime;
      end
      wake_steps(what);
    join
    checks++;
    if (first_core_edge != request - delay + 2 * HALF)
      fail($sformatf("%s: first core clock edge %0.1f ns after the request, expected %0.1f",
                     what, first_core_edge - request, 2 * HALF - delay));
  endtask

  // Checks the wake steps from the edge W that samples ret low.
  task automatic wake_steps(input string what);
    int wake_edge;
    @(posedge clk);
    #1;
    wake_edge = edges;
    checks++;
    if (hdr_n !== 1'b0 || psw_n !== 1'b0 || prst_n !== 1'b0 || iso !== 1'b1
        || drop !== 1'b0 || settle !== 1'b0 || ready !== 1'b0)
      fail($sformatf("%s: wake edge outputs", what));
    @(posedge clk);
    #1;
    checks++;
    if (prst_n !== 1'b1 || iso !== 1'b1 || ready !== 1'b0)
      fail($sformatf("%s: second wake cycle outputs", what));
    @(posedge clk);
    #1;
    checks++;
    if (iso !== 1'b0 || ready !== 1'b1)
      fail($sformatf("%s: ready and iso after %0d cycles", what, N_WAKE));
    expect_count({what, ": wake edge to ready"}, ready_rise - wake_edge, N_WAKE);
    expect_count({what, ": wake edge to iso fall"}, iso_fall - wake_edge, N_WAKE);
    expect_count({what, ": prst_n low"}, prst_rise - prst_fall, 1);
  endtask

  // Full entry with the timing of every output checked.
  task automatic full_entry(input logic level, input int trip_cycles, input string what);
    int entry_edge;
    int drop_cycles;
    request_entry(level, trip_cycles, entry_edge);
    expect_count({what, ": E to ready fall"}, ready_fall - entry_edge, 0);
    expect_count({what, ": E to drop"}, drop_rise - entry_edge, 1);
    expect_count({what, ": E to iso"}, iso_rise - entry_edge, 1);
    wait (psw_n === 1'b1);
    #1;
    drop_cycles = (trip_cycles >= 0 && trip_cycles + 3 <= N_ENTER) ? trip_cycles + 3 : N_ENTER;
    if (trip_cycles >= 0 && trip_cycles + 3 <= N_ENTER)
      expect_count({what, ": trip to drop fall"}, drop_fall - trip_edge, 3);
    expect_count({what, ": drop width"}, drop_fall - drop_rise, drop_cycles);
    expect_count({what, ": settle after drop"}, settle_fall - drop_fall, N_SETTLE);
    expect_count({what, ": psw_n with settle"}, psw_rise - settle_fall, 0);
    expect_count({what, ": E to retention"}, psw_rise - entry_edge, 1 + drop_cycles + N_SETTLE);
    checks++;
    if (lvl !== level) fail({what, ": lvl"});
  endtask

  // --------------------------------------------------------------------------
  // Directed cases
  // --------------------------------------------------------------------------

  int entry_edge;
  int seed = SEED;
  int draw;

  initial begin
    $timeformat(-9, 1, "", 8);

    // Reset and wake
    cycles(2);
    reset_and_wake();

    // Time-out entry at both levels, clock stopped in retention
    full_entry(1'b0, -1, "time-out deep 0");
    cycles(3);
    @(negedge clk);
    clk_run = 1'b0;
    model_on = 1'b0;
    #2000;
    compare("clock stopped");
    clk_run = 1'b1;
    model_on = 1'b1;
    cycles(4);
    wake("wake from retention");
    cycles(3);

    full_entry(1'b1, -1, "time-out deep 1");
    cycles(2);
    wake("wake after time-out");
    cycles(3);

    // Entry by trip at both levels and several delays
    full_entry(1'b1, 5, "trip deep 1");
    cycles(5);
    wake("wake after trip deep 1");
    cycles(2);
    full_entry(1'b0, 0, "trip deep 0");
    cycles(1);
    wake("wake after trip deep 0");
    full_entry(1'b0, 28, "late trip");
    wake("wake after late trip");
    full_entry(1'b1, 30, "trip at time-out");
    wake("wake after trip at time-out");

    // Clock running in retention: the core clock holds still while ret is
    // high, and ret pulses low between two edges do not wake the macro.
    full_entry(1'b1, 4, "clock running deep 1");
    retain_with_clock("clock running");
    ret_pulse(2 * HALF - 6, 3, "ret pulse while clk low");
    ret_pulse(0.5, 3, "ret pulse while clk high");
    ret_pulse(HALF - 2, 4, "ret pulse across the falling edge");
    retain_with_clock("after ret pulses");
    wake_after_edge("wake at the hold time, clk high", 0.5);
    cycles(2);
    full_entry(1'b0, -1, "clock running deep 0");
    retain_with_clock("clock running deep 0");
    wake_after_edge("wake at the setup time, clk low", 2 * HALF - 1);
    cycles(2);
    full_entry(1'b1, 0, "clock running, wake mid-cycle");
    retain_with_clock("before mid-cycle wake");
    wake_after_edge("wake mid-cycle, clk low", HALF + 3);
    cycles(2);

    // Wake during entry
    request_entry(1'b1, -1, entry_edge);
    cycles(4);
    wake("wake in drop");
    request_entry(1'b0, 2, entry_edge);
    wait (drop === 1'b0);
    cycles(6);
    wake("wake in settle");
    request_entry(1'b1, -1, entry_edge);
    wake("wake on first drop cycle");

    // Wake on the edge after the ret edge
    @(negedge clk);
    ret = 1'b1;
    @(negedge clk);
    ret = 1'b0;
    @(posedge clk);
    #1;
    checks++;
    if (prst_n !== 1'b0 || iso !== 1'b1 || drop !== 1'b0 || hdr_n !== 1'b0)
      fail("abandoned entry must start the wake steps");
    cycles(3);

    // Access on the ret edge
    // A write registered on E must see iso, hdr_n and drop low until E+1.
    @(negedge clk);
    en  = 1'b1;
    we  = 1'b1;
    ret = 1'b1;
    checks++;
    if (ready !== 1'b1) fail("DR6: write not accepted on the ret edge");
    @(posedge clk);
    #1;
    entry_edge = edges;
    en = 1'b0;
    we = 1'b0;
    checks++;
    if (ready !== 1'b0) fail("DR6: ready must fall on the ret edge");
    fork
      begin : watch
        @(posedge iso or posedge hdr_n or posedge drop);
        if (edges == entry_edge) fail("DR6: clamp before the next edge");
      end
      begin
        @(posedge clk);
        #1;
        disable watch;
      end
    join
    checks++;
    if (iso !== 1'b1 || hdr_n !== 1'b1 || drop !== 1'b1) fail("DR6: entry must start one edge later");
    wait (psw_n === 1'b1);
    wake("wake after DR6");

    // rst_n in every state
    foreach_state_reset();

    // Random soak against the model
    random_soak();

    cycles(5);
    $display("sequencer checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // --------------------------------------------------------------------------
  // Retention with the clock running
  // --------------------------------------------------------------------------

  // Runs 40 cycles in RETAIN with ret high and checks that the core clock
  // did not change.
  task automatic retain_with_clock(input string what);
    checks++;
    if (psw_n !== 1'b1 || ret !== 1'b1) fail({what, ": not in retention"});
    held_toggles = 0;
    held_watch = 1'b1;
    cycles(40);
    held_watch = 1'b0;
    checks++;
    if (held_toggles != 0)
      fail($sformatf("%s: core clock changed %0d times in retention", what, held_toggles));
    checks++;
    if (dut.core_clk !== 1'b1) fail({what, ": core clock not held high"});
  endtask

  // Pulls ret low for width ns from delay ns after a rising clk edge, inside
  // one cycle, and checks that the macro stays in retention with the core
  // clock held again after the next edge.
  task automatic ret_pulse(input realtime delay, input realtime width, input string what);
    @(posedge clk);
    #(delay);
    ret = 1'b0;
    #(width);
    ret = 1'b1;
    @(posedge clk);
    #1;
    checks++;
    if (psw_n !== 1'b1 || hdr_n !== 1'b1 || iso !== 1'b1 || prst_n !== 1'b1)
      fail({what, ": left retention"});
    checks++;
    if (dut.core_clk !== 1'b1) fail({what, ": core clock not held after the next edge"});
    cycles(2);
  endtask

  // --------------------------------------------------------------------------
  // Reset in every state
  // --------------------------------------------------------------------------

  task automatic assert_reset(input string where);
    #3;
    rst_n = 1'b0;
    #1;
    compare({"rst_n in ", where});
    checks++;
    if (hdr_n !== 1'b0 || psw_n !== 1'b0 || prst_n !== 1'b0 || iso !== 1'b1 || ready !== 1'b0)
      fail({"rst_n in ", where});
    @(negedge clk);
    ret = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    wait (ready === 1'b1);
    cycles(1);
  endtask

  task automatic foreach_state_reset();
    // ACTIVE
    @(negedge clk);
    assert_reset("ACTIVE");
    // drain cycle
    @(negedge clk);
    ret = 1'b1;
    @(posedge clk);
    assert_reset("drain");
    // drop
    @(negedge clk);
    trip_delay = -1;
    ret = 1'b1;
    cycles(5);
    assert_reset("drop");
    // settle
    @(negedge clk);
    trip_delay = 1;
    ret = 1'b1;
    wait (drop === 1'b1);
    wait (drop === 1'b0);
    cycles(3);
    assert_reset("settle");
    // retention, clock running and stopped
    @(negedge clk);
    trip_delay = 0;
    ret = 1'b1;
    wait (psw_n === 1'b1);
    cycles(2);
    assert_reset("retention");
    @(negedge clk);
    ret = 1'b1;
    wait (psw_n === 1'b1);
    @(negedge clk);
    clk_run = 1'b0;
    #500;
    rst_n = 1'b0;
    #1;
    compare("rst_n with clock stopped");
    #100;
    clk_run = 1'b1;
    @(negedge clk);
    ret = 1'b0;
    rst_n = 1'b1;
    wait (ready === 1'b1);
    // wake steps
    @(negedge clk);
    ret = 1'b0;
    rst_n = 1'b0;
    #1;
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    assert_reset("wake hold");
  endtask

  // --------------------------------------------------------------------------
  // Random soak
  // --------------------------------------------------------------------------

  task automatic random_soak();
    int hold = 0;
    for (int i = 0; i < RANDOM_CYCLES; i++) begin
      @(negedge clk);
      if (hold <= 0) begin
        ret  = $unsigned($random(seed)) % 4 != 0;
        hold = $unsigned($random(seed)) % 60;
      end
      hold--;
      deep = $random(seed);
      draw = $unsigned($random(seed)) % 40;
      trip_delay = (draw < 10) ? -1 : draw - 8;
      if ($unsigned($random(seed)) % 500 == 0) begin
        #2 rst_n = 1'b0;
        #5 rst_n = 1'b1;
      end
    end
    ret = 1'b0;
    cycles(4);
  endtask

endmodule
