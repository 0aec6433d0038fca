// =============================================================================
// ctrl.sv                              Pyrtic conversion control
// =============================================================================

module ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic mode1,
  input  logic mode0,
  input  logic range,
  input  logic fall1,
  input  logic fall2,
  input  logic swap,
  input  logic start_evt,
  input  logic stop_evt,
  input  logic eod,
  output logic sel0,
  output logic sel1,
  output logic sel2,
  output logic sel3,
  output logic sel4,
  output logic sel5,
  output logic sel6,
  output logic sel7,
  output logic sel8,
  output logic sel9,
  output logic sel10,
  output logic sel11,
  output logic sel12,
  output logic sel13,
  output logic sel14,
  output logic sel15,
  output logic chg,
  output logic dis,
  output logic rst,
  output logic eod_clk,
  output logic eod_clr,
  output logic coarse,
  output logic count5,
  output logic count4,
  output logic count3,
  output logic count2,
  output logic count1,
  output logic count0,
  output logic done,
  output logic ovr,
  output logic ready
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  // Wake and a re-arm that changes the range wait for the mirrors and the
  // hold buffer, about 100 ns at ss_cold. A re-arm on the same range resets
  // the capacitor from up to 44 mV below vhold, which shares charge onto
  // vhold. vhold needs 27.5 ns at ss_cold to come back within 1 mV, so the
  // re-arm waits 16 clocks (40 ns).
  localparam logic [5:0] SETTLE_LAST     = 6'd39;  // 40 clocks
  localparam logic [5:0] SETTLE_SHORT    = 6'd24;  // 16 clocks
  // A proper stop is synchronised at most 2 (fine) or 16 (coarse) clocks
  // after the start, and one clock more covers synchroniser resolution.
  localparam logic [5:0] TIMEOUT_FINE    = 6'd2;   // 3 clocks
  localparam logic [5:0] TIMEOUT_COARSE  = 6'd16;  // 17 clocks
  localparam logic [5:0] FULL_FINE       = 6'd26;
  localparam logic [5:0] FULL_COARSE     = 6'd32;

  // Gray-coded ring, so every step flips one bit and the decoded rst, ready
  // and done cannot glitch.
  typedef enum logic [2:0] {
    WAKE      = 3'b000,
    LISTEN    = 3'b001,
    WINDOW    = 3'b011,
    HOLD1     = 3'b010,
    HOLD2     = 3'b110,
    DIS_START = 3'b111,
    DISCHARGE = 3'b101,
    RESULT    = 3'b100
  } state_t;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  state_t     state;
  logic [5:0] counter;
  logic [5:0] result;
  logic       configured, mode_hi, mode_lo, range_q;
  logic       fall1_q, fall2_q, swap_q;
  logic       listen, overrange;
  logic       start_sync, stop_sync;
  logic       eod_sampled;

  logic       settled, timed_out, saturated, full_scale, counting;

  assign settled    = counter == SETTLE_LAST;
  assign timed_out  = counter == (range_q ? TIMEOUT_COARSE : TIMEOUT_FINE);
  assign saturated  = &counter;
  assign full_scale = counter > (range_q ? FULL_COARSE : FULL_FINE);
  assign counting   = eod_sampled && !saturated;

  // cmp_eod can decide late in the clock near the crossing. Sample eod once
  // here and let only this copy reach the counter, state and result, because
  // paths of different delay could otherwise see different values.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      eod_sampled <= 1'b0;
    else
      eod_sampled <= eod;

  // mode, range and edge selection
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      configured <= 1'b0;
      mode_hi    <= 1'b0;
      mode_lo    <= 1'b0;
      range_q    <= 1'b0;
      fall1_q    <= 1'b0;
      fall2_q    <= 1'b0;
      swap_q     <= 1'b0;
    end else if ((state == WAKE && !configured) || state == RESULT) begin
      configured <= 1'b1;
      mode_hi    <= mode1;
      mode_lo    <= mode0;
      range_q    <= range;
      fall1_q    <= fall1;
      fall2_q    <= fall2;
      swap_q     <= swap;
    end

  // state, counter and window gate
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state   <= WAKE;
      counter <= '0;
      listen  <= 1'b0;
    end else begin
      case (state)
        WAKE:
          if (configured) begin
            if (settled) begin
              state   <= LISTEN;
              counter <= '0;
              listen  <= 1'b1;
            end else begin
              counter <= counter + 6'd1;
            end
          end

        LISTEN:
          if (start_sync) state <= WINDOW;

        WINDOW:
          if (stop_sync) begin
            state   <= HOLD1;
            counter <= '0;
          end else if (timed_out) begin
            state   <= HOLD1;
            counter <= '0;
            listen  <= 1'b0;
          end else begin
            counter <= counter + 6'd1;
          end

        HOLD1:
          state <= HOLD2;

        HOLD2:
          state <= DIS_START;

        // Stay two clocks. The first edge samples the latch that eod_clr has
        // just set and the second moves that stale sample into eod_sampled, so
        // neither is counted.
        DIS_START:
          if (counter[0]) begin
            state   <= DISCHARGE;
            counter <= '0;
          end else begin
            counter <= counter + 6'd1;
          end

        DISCHARGE:
          if (counting) begin
            counter <= counter + 6'd1;
          end else begin
            state  <= RESULT;
            listen <= 1'b0;
          end

        // range_q and the counter sample the range pin on this edge, so the
        // host must hold it steady while done is high to keep them in step.
        RESULT: begin
          state   <= WAKE;
          counter <= range == range_q ? SETTLE_SHORT : 6'd0;
        end
      endcase
    end

  // result and overrange
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      result    <= '0;
      overrange <= 1'b0;
    end else if (state == DISCHARGE && !counting) begin
      result    <= counter;
      overrange <= full_scale || !listen;
    end

  // discharge and latch clear
  // The discharge starts on the rising edge that enters DIS_START, a whole
  // period ahead of the first comparator clock. The sink's driver in the core
  // takes 0.7 to 1.9 ns, so the sink switches about half a period before that
  // clock, which is the rounding point of the count.
  logic discharge_q, clear_q, discharging;

  assign discharging = state == DIS_START || (state == DISCHARGE && counting);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      discharge_q <= 1'b0;
      clear_q     <= 1'b0;
    end else begin
      discharge_q <= state == HOLD2 || discharging;
      clear_q     <= state == HOLD1;
    end

  // ---------------------------------------------------------------------------
  // Event order
  // ---------------------------------------------------------------------------
  // The raw comparator outputs meet in a cross-coupled nand pair, and the
  // first to rise holds it until its own output falls. The start request
  // passes one buffer first, so a stop up to about 60 ps after the start
  // (100 ps at ss_cold) still wins, and edges too close to order are read as
  // stop first.
  logic start_request, start_block_n, stop_block_n, start_won, stop_won;
  logic start_gated, stop_gated;
  logic start_stale, start_fresh, stop_stale, stop_fresh;
  logic armed, armed_n, early, early_n, early_clear_n, stop_allowed;
  logic start_late, stop_late, start_mid, stop_mid;
  logic start_seen, start_seen_n, stop_seen, stop_seen_n, stop_open;

  // An output that is already high when listen rises made no edge, so it
  // takes no part in the order until it has fallen once.
  (* keep *) sg13g2_dllr_1 start_level (
    .D(1'b1), .GATE_N(listen), .RESET_B(start_evt), .Q(start_stale), .Q_N(start_fresh)
  );
  (* keep *) sg13g2_dllr_1 stop_level (
    .D(1'b1), .GATE_N(listen), .RESET_B(stop_evt), .Q(stop_stale), .Q_N(stop_fresh)
  );

  (* keep *) sg13g2_buf_1 start_lean (.A(start_evt), .X(start_request));
  (* keep *) sg13g2_nand3_1 start_block (
    .A(start_request), .B(stop_block_n), .C(start_fresh), .Y(start_block_n)
  );
  (* keep *) sg13g2_nand3_1 stop_block (
    .A(stop_evt), .B(start_block_n), .C(stop_fresh), .Y(stop_block_n)
  );
  (* keep *) sg13g2_inv_1 start_grant (.A(start_block_n), .Y(start_won));
  (* keep *) sg13g2_inv_1 stop_grant  (.A(stop_block_n),  .Y(stop_won));

  (* keep *) sg13g2_dfrbp_1 arm_flop (
    .CLK(start_won), .D(1'b1), .RESET_B(listen), .Q(armed), .Q_N(armed_n)
  );

  // A stop that wins before any start is early and masks the stop flop.
  // Outside the delay mode the start flop clears it, one flop after the
  // early stop's own edge has passed the stop flop, and the next stop edge
  // closes the window. In the delay mode it holds until the time-out.
  assign early_clear_n = listen && !(start_seen && !(mode_hi && mode_lo));

  (* keep *) sg13g2_dfrbp_1 early_flop (
    .CLK(stop_won), .D(armed_n), .RESET_B(early_clear_n), .Q(early), .Q_N(early_n)
  );
  (* keep *) sg13g2_nor2_1 stop_allow (.A(armed_n), .B(early), .Y(stop_allowed));

  // ---------------------------------------------------------------------------
  // Event capture and charge window
  // ---------------------------------------------------------------------------
  // Both events pass through the same chain, an and gate and two delay
  // gates. The and gate drops a level that was already high at arming, as
  // the order pair does, so a start that the pair takes always reaches the
  // start flop. The chain is longer than the order pair, the arming flop and
  // the stop flop's setup together, so a stop that follows the start by the
  // pair's margin still finds the stop flop armed.
  (* keep *) sg13g2_and2_1        start_gate   (.A(start_evt), .B(start_fresh), .X(start_gated));
  (* keep *) sg13g2_and2_1        stop_gate    (.A(stop_evt),  .B(stop_fresh),  .X(stop_gated));
  (* keep *) sg13g2_dlygate4sd3_1 start_delay0 (.A(start_gated), .X(start_mid));
  (* keep *) sg13g2_dlygate4sd3_1 start_delay1 (.A(start_mid), .X(start_late));
  (* keep *) sg13g2_dlygate4sd3_1 stop_delay0  (.A(stop_gated), .X(stop_mid));
  (* keep *) sg13g2_dlygate4sd3_1 stop_delay1  (.A(stop_mid), .X(stop_late));

  (* keep *) sg13g2_dfrbp_1 start_flop (
    .CLK(start_late), .D(1'b1), .RESET_B(listen), .Q(start_seen), .Q_N(start_seen_n)
  );
  (* keep *) sg13g2_dfrbp_1 stop_flop (
    .CLK(stop_late), .D(stop_allowed), .RESET_B(listen), .Q(stop_seen), .Q_N(stop_seen_n)
  );

  // Both window edges leave their flops on Q. The stop edge then passes an
  // inverter into the gate's C input, which balances the faster Q_N output and
  // the and3's fast falling path: the window at chg is within 17 ps of the
  // event interval at every corner, against 73 to 164 ps through Q_N.
  // listen low closes a timed-out window and masks the flops while they reset.
  (* keep *) sg13g2_inv_1 stop_invert (.A(stop_seen), .Y(stop_open));
  (* keep *) sg13g2_and3_1 window_gate (
    .A(start_seen), .B(listen), .C(stop_open), .X(chg)
  );

  // ---------------------------------------------------------------------------
  // Event synchronisers
  // ---------------------------------------------------------------------------
  logic start_meta, stop_meta;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      stop_meta  <= 1'b0;
      stop_sync  <= 1'b0;
    end else begin
      start_meta <= start_seen;
      start_sync <= start_meta;
      stop_meta  <= stop_seen;
      stop_sync  <= stop_meta;
    end

  // ---------------------------------------------------------------------------
  // cmp_eod clock
  // ---------------------------------------------------------------------------
  // The gate closes with the last counted sample, so every comparator clock
  // falls inside dis.
  (* keep *) sg13g2_lgcp_1 eod_clock_gate (.CLK(clk), .GATE(discharging), .GCLK(eod_clk));

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  logic mode00, mode01, mode10, mode11, edges;
  logic start_vin1, start_fall, stop_vin1, stop_fall;

  assign mode00 = configured && !mode_hi && !mode_lo;
  assign mode01 = configured && !mode_hi &&  mode_lo;
  assign mode10 = configured &&  mode_hi && !mode_lo;
  assign mode11 = configured &&  mode_hi &&  mode_lo;
  assign edges  = mode10 || mode11;

  // Pulse mode is vin1 to vin1, from the edge that fall1 picks to the other
  // one. The delay mode starts on vin1, or on vin2 with swap.
  assign start_vin1 = !(mode11 && swap_q);
  assign stop_vin1  = mode10 || swap_q;
  assign start_fall = mode11 && swap_q ? fall2_q : fall1_q;
  assign stop_fall  = mode10 ? !fall1_q : swap_q ? fall1_q : fall2_q;

  // start +
  assign sel0  = mode00 || (edges && !start_fall && start_vin1);
  assign sel1  = mode01;
  assign sel2  = edges && start_fall;
  assign sel3  = edges && !start_fall && !start_vin1;

  // start -
  assign sel4  = mode00;
  assign sel5  = mode01 || (edges && start_fall && start_vin1);
  assign sel6  = edges && !start_fall;
  assign sel7  = edges && start_fall && !start_vin1;

  // stop +
  assign sel8  = mode00 || (edges && !stop_fall && stop_vin1);
  assign sel9  = mode01;
  assign sel10 = edges && stop_fall;
  assign sel11 = edges && !stop_fall && !stop_vin1;

  // stop -
  assign sel12 = mode00;
  assign sel13 = mode01 || (edges && stop_fall && stop_vin1);
  assign sel14 = edges && !stop_fall;
  assign sel15 = edges && stop_fall && !stop_vin1;

  assign coarse  = range_q;
  assign rst     = state == WAKE;
  assign ready   = state == LISTEN;
  assign done    = state == RESULT;
  assign dis     = discharge_q;
  assign eod_clr = clear_q;

  assign {count5, count4, count3, count2, count1, count0} = result;
  assign ovr = overrange;

endmodule
