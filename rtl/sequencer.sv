// ============================================================================
// sequencer.sv  Retention entry and wake sequencer
// ============================================================================

// ----------------------------------------------------------------------------
// Top level
// ----------------------------------------------------------------------------

module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic ret,
  input  logic deep,
  input  logic trip,
  output logic hdr_n,
  output logic psw_n,
  output logic iso,
  output logic prst_n,
  output logic drop,
  output logic settle,
  output logic lvl,
  output logic ready
);

  logic active;
  logic pending;
  logic dropped;
  logic done;
  logic core_clk;

  sequencer_clock_gate gate (
    .clk    (clk),
    .retain (psw_n),
    .ret    (ret),
    .gclk   (core_clk)
  );

  sequencer_core core (
    .clk     (core_clk),
    .rst_n   (rst_n),
    .ret     (ret),
    .deep    (deep),
    .pending (pending),
    .dropped (dropped),
    .done    (done),
    .active  (active),
    .hdr_n   (hdr_n),
    .psw_n   (psw_n),
    .iso     (iso),
    .prst_n  (prst_n),
    .drop    (drop),
    .settle  (settle),
    .lvl     (lvl),
    .ready   (ready)
  );

  sequencer_count counter (
    .clk     (clk),
    .prst_n  (prst_n),
    .ret     (ret),
    .trip    (trip),
    .active  (active),
    .entry   (settle),
    .pending (pending),
    .dropped (dropped),
    .done    (done)
  );

endmodule

// ----------------------------------------------------------------------------
// Always-on clock gate (VDD)
// ----------------------------------------------------------------------------
// In RETAIN the clock of the always-on flops is held high while ret is high,
// so a clock that the host leaves running switches none of their nodes.
// retain is psw_n, the glitch-free decode of RETAIN.
//
//   gclk = clk | hold        hold = retain & ret & gclk
//
// hold closes the gate and holds itself through gclk, so it can only rise
// while gclk is high: just after the edge that enters RETAIN, once the state
// flops have switched and while clk is still high, so that gclk is already
// high and stays there. It falls at once when ret falls or the state leaves
// RETAIN (rst_n). While clk is high gclk then does not move; while clk is
// low gclk falls, which a rising-edge flop ignores. Either way the first
// rising gclk edge after the wake request is the next rising edge of clk,
// which samples ret low as an ungated clock would, so the wake keeps its
// timing. A ret that falls and rises again between two edges cannot close
// the gate again before the next rising clk edge, so no extra gclk edge can
// race the next-state logic, which reads ret too; that edge samples ret high
// and the state stays in RETAIN.
//
// The gate is three kit cells in a fixed form, so that synthesis cannot
// restructure the loop. clk drives only the or2 input B, whose pull-up lies
// between the off pull-up of A and the output, so no node that connects to
// VDD switches while the gate is closed. The gate delays the core clock by
// one or2 delay, which adds to the hold time of ret and deep. The
// behavioural form is for RTL simulation only.

module sequencer_clock_gate (
  input  logic clk,
  input  logic retain,
  input  logic ret,
  output logic gclk
);

  logic hold;

`ifdef SYNTHESIS
  logic hold_n;

  sg13g2_nand3_1 keep (.Y(hold_n), .A(retain), .B(ret), .C(gclk));
  sg13g2_inv_1   hold_inv (.Y(hold), .A(hold_n));
  sg13g2_or2_1   clock_or (.X(gclk), .A(hold), .B(clk));
`else
  assign hold = retain & ret & gclk;
  assign gclk = clk | hold;
`endif

endmodule

// ----------------------------------------------------------------------------
// Always-on state (VDD)
// ----------------------------------------------------------------------------

module sequencer_core (
  input  logic clk,
  input  logic rst_n,
  input  logic ret,
  input  logic deep,
  input  logic pending,
  input  logic dropped,
  input  logic done,
  output logic active,
  output logic hdr_n,
  output logic psw_n,
  output logic iso,
  output logic prst_n,
  output logic drop,
  output logic settle,
  output logic lvl,
  output logic ready
);

  // State codes
  //
  //   WAKE_RESET  000   header and switch closed, prst_n low
  //   WAKE_HOLD   001   iso held while the periphery leaves reset
  //   ACTIVE      011   ready unless pending
  //   ENTRY       101   drop until dropped, then settle alone
  //   RETAIN      110   periphery off
  //
  // Every transition, including the asynchronous reset, changes at most two
  // bits, and each decode below stays monotonic across it, so no output can
  // glitch. The drain cycle after the ret edge and the drop half of ENTRY
  // are held by the VDDP flops pending and dropped, because five states are
  // the most that three bits can decode without a hazard.
  localparam logic [2:0] WAKE_RESET = 3'b000;

  logic [2:0] state;
  logic [2:0] state_next;
  logic       entry;

  // Next state
  // The equations are minimised with the three unused codes as don't-cares,
  // because every always-on gate adds retention leakage. pending is read in
  // ACTIVE and done in ENTRY only, where VDDP is on.
  //
  //   ACTIVE      pending and ret to ENTRY, pending alone to WAKE_RESET
  //   ENTRY       done to RETAIN, ret low to WAKE_RESET
  //   RETAIN      ret low to WAKE_RESET
  //   WAKE_RESET  always to WAKE_HOLD
  //   WAKE_HOLD   always to ACTIVE
  assign state_next[2] = ret & (state[2] | state[1] & pending);
  assign state_next[1] = ~state[2] & state[0] & ~(state[1] & pending)
                       | state[2] & ret & (state[1] | done);
  assign state_next[0] = ~state[2] & (ret | ~pending | ~state[1])
                       | ~state[1] & ret & ~done;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= WAKE_RESET;
    else        state <= state_next;
  end

  // Level select
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                        lvl <= 1'b0;
    else if (active && pending && ret) lvl <= deep;
  end

  // Output decode
  assign active = state[0] & state[1] & ~state[2];
  assign entry  = state[0] & state[2];

  assign ready  = active & ~pending;
  assign iso    = ~active;
  assign hdr_n  = state[2];
  assign psw_n  = state[2] & state[1] & ~state[0];
  assign prst_n = state[2] | state[0];
  assign drop   = entry & ~dropped;
  assign settle = entry;

endmodule

// ----------------------------------------------------------------------------
// Entry counter and trip synchroniser (VDDP)
// ----------------------------------------------------------------------------

module sequencer_count #(
  parameter int N_ENTER  = 32,
  parameter int N_SETTLE = 16
) (
  input  logic clk,
  input  logic prst_n,
  input  logic ret,
  input  logic trip,
  input  logic active,
  input  logic entry,
  output logic pending,
  output logic dropped,
  output logic done
);

  localparam int WIDTH = $clog2(N_ENTER);

  logic             trip_meta;
  logic             trip_seen;
  logic             drop_end;
  logic [WIDTH-1:0] count;

  // Trip synchroniser
  always_ff @(posedge clk or negedge prst_n) begin
    if (!prst_n) begin
      trip_meta <= 1'b0;
      trip_seen <= 1'b0;
    end else begin
      trip_meta <= trip;
      trip_seen <= trip_meta;
    end
  end

  // Drain cycle
  // pending stays set for the edge that leaves ACTIVE, so that ready, which
  // is active and not pending, cannot pulse high on that edge.
  always_ff @(posedge clk or negedge prst_n) begin
    if (!prst_n) pending <= 1'b0;
    else         pending <= active & (pending | ret);
  end

  // Drop and settle windows
  // Every register here is cleared by the always-on state outside ENTRY as
  // well as by prst_n, so entry starts clean after VDDP returns.
  assign drop_end = !dropped && (trip_seen || count == WIDTH'(N_ENTER - 1));
  assign done     = dropped && count == WIDTH'(N_SETTLE - 1);

  always_ff @(posedge clk or negedge prst_n) begin
    if (!prst_n) dropped <= 1'b0;
    else         dropped <= entry & (dropped | drop_end);
  end

  always_ff @(posedge clk or negedge prst_n) begin
    if (!prst_n)                         count <= '0;
    else if (!entry || drop_end || done) count <= '0;
    else                                 count <= count + 1'b1;
  end

endmodule
