// Start-up sequencer and lock detector of the Pescal clock generator.
`timescale 1ns / 1ps

module pescal_seq #(
  parameter int RESET_CYCLES    = 12,   // the DLL pump's bias needs about 100 ns after the supply
  parameter int ACQUIRE_CYCLES  = 48,   // timeout back to RESET
  parameter int PATTERN_CYCLES  = 4,    // right tap pattern in a row
  parameter int SETTLE_CYCLES   = 8,
  parameter int LOCK_CYCLES     = 128,  // divider phase right in a row
  parameter int WATCHDOG_CYCLES = 4     // divider cycles without a reference edge
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic [15:1] taps,
  output logic        dll_rst,
  output logic        div_rst,
  output logic        pll_rst,
  output logic        fast,
  output logic        vco_en,
  output logic        locked
);

  typedef enum logic [2:0] {
    RESET   = 3'd0,
    ACQUIRE = 3'd1,
    SETTLE  = 3'd2,
    RELEASE = 3'd3,
    LOCKED  = 3'd4
  } state_t;

  state_t     state;
  logic [7:0] count;
  logic       div_held;
  logic [5:0] acquire_count;
  logic       locked_q;
  logic       sequencing;     // low while LOCKED holds, which stops sequence_clk
  logic       sequence_clk;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign ref_rst_n = reset_sync[1];

  // The strobe flops sit 0.625 ns after a reference edge, too close for the reset to come
  // off on that edge. Their reset comes off on the falling edge instead.
  logic strobe_rst_n;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) strobe_rst_n <= 1'b0;
    else        strobe_rst_n <= ref_rst_n;

  // TAP PATTERN
  // Taps move through the sampling edge while the line acquires, so they pass two flops first.
  // They are masked while sequence_clk is stopped, because a stopped kit flop keeps its master
  // latch open and would toggle with them every cycle.
  logic [15:1] taps_meta, taps_sampled;
  logic        pattern_ok, pattern_bad_last;

  always_ff @(posedge sequence_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      taps_meta        <= '0;
      taps_sampled     <= '0;
      pattern_bad_last <= 1'b0;
    end else begin
      taps_meta        <= taps & {15{sequencing}};
      taps_sampled     <= taps_meta;
      pattern_bad_last <= ~pattern_ok;
    end

  assign pattern_ok = (taps_sampled[6:1] == 6'b000000) && (taps_sampled[15:10] == 6'b111111);

  // DIVIDER PHASE
  // At lock the divider edge sits on the reference edge. It must be low at tap 15, one cell
  // before the edge, and high at tap 1, one cell after it.
  logic div_early, phase_ok;

  always_ff @(posedge taps[15] or negedge strobe_rst_n)
    if (!strobe_rst_n) div_early <= 1'b1;
    else            div_early <= div_clk;

  always_ff @(posedge taps[1] or negedge strobe_rst_n)
    if (!strobe_rst_n) phase_ok <= 1'b0;
    else            phase_ok <= div_clk & ~div_early;

  // REFERENCE WATCHDOG
  logic       ref_toggle;
  logic [2:0] toggle_sync;
  logic [2:0] idle_count;
  logic       ref_lost;
  logic [1:0] lost_sync;

  // Toggled on the falling edge, half a period away from the divider edge at lock
  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else            ref_toggle <= ~ref_toggle;

  // The divider domain is cleared by div_rst, so a restart also clears ref_lost.
  always_ff @(posedge div_clk or posedge div_rst)
    if (div_rst) begin
      toggle_sync <= '0;
      idle_count  <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], ref_toggle};
      if (toggle_sync[2] != toggle_sync[1]) idle_count <= '0;
      else if (idle_count != 3'(WATCHDOG_CYCLES)) idle_count <= idle_count + 3'd1;
      ref_lost <= (idle_count == 3'(WATCHDOG_CYCLES));
    end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) lost_sync <= '0;
    else            lost_sync <= {lost_sync[0], ref_lost};

  // SEQUENCE CLOCK
  // While LOCKED holds, the taps, the timeout, the state machine and the outputs keep their
  // values, so their clock is stopped. A lost phase or a lost reference opens the gate for the
  // edge at which the state machine acts on it, so every transition keeps its cycle.
  assign sequencing = !(state == LOCKED && phase_ok && !lost_sync[1]);

  pescal_clock_gate sequence_gate (
    .clk       (ref_clk),
    .enable    (sequencing),
    .gated_clk (sequence_clk)
  );

  // ACQUISITION TIMEOUT
  always_ff @(posedge sequence_clk or negedge ref_rst_n)
    if (!ref_rst_n)             acquire_count <= '0;
    else if (state != ACQUIRE)  acquire_count <= '0;
    else                        acquire_count <= acquire_count + 6'd1;

  // STATE MACHINE
  // count has no use in LOCKED and stops there with the clock.
  always_ff @(posedge sequence_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state    <= RESET;
      count    <= '0;
      div_held <= 1'b1;
      locked_q <= 1'b0;
    end else begin
      count <= count + 8'd1;

      case (state)
        RESET: begin
          div_held <= 1'b1;
          locked_q <= 1'b0;
          if (count == 8'(RESET_CYCLES - 1)) begin
            state <= ACQUIRE;
            count <= '0;
          end
        end

        ACQUIRE:
          if (!pattern_ok) begin
            count <= '0;
          end else if (count == 8'(PATTERN_CYCLES - 1)) begin
            state <= SETTLE;
            count <= '0;
          end

        SETTLE:
          if (count == 8'(SETTLE_CYCLES - 1)) begin
            state <= RELEASE;
            count <= '0;
          end

        RELEASE: begin
          div_held <= 1'b0;
          if (!phase_ok || div_held) begin
            count <= '0;
          end else if (count == 8'(LOCK_CYCLES - 1)) begin
            state    <= LOCKED;
            locked_q <= 1'b1;
          end
        end

        LOCKED:
          if (!phase_ok) begin
            state    <= RELEASE;
            locked_q <= 1'b0;
            count    <= '0;
          end

        default: state <= RESET;
      endcase

      // Timeout counted apart from the pattern run
      if (state == ACQUIRE && acquire_count == 6'(ACQUIRE_CYCLES - 1)) begin
        state <= RESET;
        count <= '0;
      end

      // Restart on a lost line or a lost reference. The taps are not sampled in LOCKED, so a
      // line lost there drops locked once the phase is lost, and the watch resumes in RELEASE.
      if (((state == SETTLE || state == RELEASE) && ~pattern_ok && pattern_bad_last) ||
          ((state == SETTLE || state == RELEASE || state == LOCKED) && lost_sync[1])) begin
        state    <= RESET;
        count    <= '0;
        div_held <= 1'b1;
        locked_q <= 1'b0;
      end
    end

  // OUTPUTS
  // Registered, so the bridges and analog blocks never see a decode glitch. Their values in
  // LOCKED are those of RELEASE, since the clock stops as soon as LOCKED is entered.
  always_ff @(posedge sequence_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      dll_rst <= 1'b1;
      pll_rst <= 1'b1;
      fast    <= 1'b1;
      vco_en  <= 1'b0;
      div_rst <= 1'b1;
    end else begin
      dll_rst <= (state == RESET);
      pll_rst <= (state == RESET) || (state == ACQUIRE) || (state == SETTLE);
      fast    <= (state == RESET) || (state == ACQUIRE) || (state == SETTLE);
      vco_en  <= (state == SETTLE) || (state == RELEASE) || (state == LOCKED);
      div_rst <= div_held;
    end

  assign locked = locked_q & ~ref_lost;

endmodule

// Latch-based clock gate, the kit's integrated cell in synthesis.
module pescal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 kit_gate (.CLK (clk), .GATE (enable), .GCLK (gated_clk));
`else
  // Model of the kit cell: the latch is open while the clock is low
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
