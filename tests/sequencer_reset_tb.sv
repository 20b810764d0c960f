// ============================================================================
// sequencer_reset_tb.sv  Reset test with unknown and random inputs
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int  SEED          = 7103;
  localparam int  TRIALS        = 60;
  localparam int  CYCLES_AFTER  = 120;
  localparam real HALF          = 10.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic ret = 1'bx;
  logic deep = 1'bx;
  logic trip = 1'bx;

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

  always #(HALF) clk = ~clk;

  // VDDP off
  // Nets from the VDDP domain are unknown while the periphery is off.
  always @(psw_n) begin
    if (psw_n === 1'b1) begin
      force dut.pending = 1'bx;
      force dut.dropped = 1'bx;
      force dut.done    = 1'bx;
    end else begin
      release dut.pending;
      release dut.dropped;
      release dut.done;
    end
  end

  int unknowns = 0;
  int samples = 0;
  int seed = SEED;
  bit counting = 1'b0;

  task automatic sample(input string where);
    logic [7:0] outputs;
    outputs = {hdr_n, psw_n, iso, prst_n, drop, settle, lvl, ready};
    samples++;
    for (int i = 0; i < 8; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknowns++;
        if (unknowns <= 20)
          $display("UNKNOWN %0t ns %s: outputs %b", $time, where, outputs);
      end
    end
  endtask

  // Outputs are sampled on both clock phases once the first reset has begun.
  always @(clk) begin
    #1;
    if (counting) sample("cycle");
  end

  // Random inputs
  // ret is held for random stretches so that entry and retention are
  // reached, and trip is driven off the clock edges.
  int hold = 0;

  task automatic random_inputs();
    if (hold <= 0) begin
      ret  = ($unsigned($random(seed)) % 3) != 0;
      hold = $unsigned($random(seed)) % 70;
    end
    hold--;
    deep = $random(seed);
    trip = drop && ($unsigned($random(seed)) % 8 == 0) ? 1'b1 : (drop ? trip : 1'b0);
  endtask

  initial begin
    $timeformat(-9, 1, "", 8);

    // Power-up: every input unknown, then rst_n
    #(3 * HALF);
    rst_n = 1'b0;
    #1;
    counting = 1'b1;
    sample("first reset");

    for (int trial = 0; trial < TRIALS; trial++) begin
      int low_cycles;
      int run_cycles;

      // Reset with unknown inputs, asserted off the clock edge
      ret  = 1'bx;
      deep = 1'bx;
      trip = 1'bx;
      low_cycles = 1 + $unsigned($random(seed)) % 4;
      repeat (low_cycles) @(negedge clk);
      #($unsigned($random(seed)) % 8 + 1);
      sample("rst_n low");

      // Release with random inputs
      @(negedge clk);
      hold = 0;
      random_inputs();
      #2 rst_n = 1'b1;

      run_cycles = $unsigned($random(seed)) % CYCLES_AFTER + 10;
      repeat (run_cycles) begin
        @(negedge clk);
        random_inputs();
      end

      // Next reset lands in whatever state the inputs reached
      #($unsigned($random(seed)) % 9 + 1);
      rst_n = 1'b0;
      #1;
      sample("rst_n asserted");
    end

    rst_n = 1'b1;
    ret   = 1'b0;
    repeat (CYCLES_AFTER) @(negedge clk);

    $display("sequencer reset samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
