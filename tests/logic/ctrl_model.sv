// =============================================================================
// ctrl_model.sv                        reference model of conversion control
// =============================================================================

`timescale 1ns/10fs

package ctrl_model;

  // ---------------------------------------------------------------------------
  // Protocol constants
  // ---------------------------------------------------------------------------
  localparam real TCLK          = 2.5;
  localparam real CLOCK_PHASE   = 0.31237;  // first rising edge, off the ps grid
  localparam int  SYNC_EDGES    = 2;
  localparam int  N_WAKE        = 40;
  localparam int  N_REARM       = 40;       // range changed
  localparam int  N_REARM_SHORT = 16;       // same range
  localparam int  HOLD_CLOCKS   = 2;
  localparam int  COUNT_MAX     = 63;

  // Event paths of the timed cell models: two delay gates plus the flop,
  // then the window gate. The window closes on the stop flop's Q through an
  // inverter.
  localparam real CHAIN        = 2 * 0.464;
  localparam real OPEN_DELAY   = CHAIN + 0.287 + 0.170;
  localparam real CLOSE_DELAY  = CHAIN + 0.287 + 0.040 + 0.150;
  localparam real SEEN_DELAY   = CHAIN + 0.287;
  localparam real GATE_FALL    = 0.150;
  localparam real GATE_RISE    = 0.170;
  localparam real GCLK_DELAY   = 0.175;

  // cmp_eod decides 0.3 ns after its clock edge with a large overdrive and
  // slows down logarithmically near the threshold, up to 1.6 ns.
  localparam real EOD_FASTEST  = 0.3;
  localparam real EOD_SLOWEST  = 1.6;
  localparam real EOD_TAU      = 0.15;
  localparam real EOD_FULL     = 0.05;     // V, overdrive for the fastest decision

  // ---------------------------------------------------------------------------
  // Ranges
  // ---------------------------------------------------------------------------
  function automatic real ratio(input bit coarse);
    return coarse ? 8.0 / 4.0 : 80.0 / 5.0;
  endfunction

  function automatic int full_scale(input bit coarse);
    return coarse ? 32 : 26;
  endfunction

  // Clocks from the synchronised start to the forced close.
  function automatic int timeout_clocks(input bit coarse);
    return coarse ? 17 : 3;
  endfunction

  // ---------------------------------------------------------------------------
  // Matrix selects, bit i is sel_i
  // ---------------------------------------------------------------------------
  function automatic logic [11:0] selects(input logic [1:0] mode);
    case (mode)
      2'b00:   return 12'b0010_0010_0101;  // 0 2 5 9
      2'b01:   return 12'b0100_0100_1010;  // 1 3 6 10
      2'b10:   return 12'b0100_1001_0001;  // 0 4 7 10
      default: return 12'b1001_0001_0001;  // 0 4 8 11
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Timing
  // ---------------------------------------------------------------------------
  function automatic real next_edge(input real t);
    real k;
    k = $floor((t - CLOCK_PHASE) / TCLK) + 1.0;
    return CLOCK_PHASE + k * TCLK;
  endfunction

  // Edge at which the sequencer acts on a flop output that rose at t_seen.
  function automatic real sync_edge(input real t_seen);
    return next_edge(t_seen) + SYNC_EDGES * TCLK;
  endfunction

  function automatic real eod_delay(input real overdrive);
    real magnitude, delay;
    magnitude = overdrive < 0.0 ? -overdrive : overdrive;
    if (magnitude >= EOD_FULL) return EOD_FASTEST;
    if (magnitude < 1.0e-12) return EOD_SLOWEST;
    delay = EOD_FASTEST + EOD_TAU * $ln(EOD_FULL / magnitude);
    return delay > EOD_SLOWEST ? EOD_SLOWEST : delay;
  endfunction

  // Samples fall half a period (plus the clock gate) after the discharge
  // starts, and a sample counts when it still sees the capacitor above. The
  // slowest decision still lands before the next rising edge registers it,
  // so the count does not depend on the decision delay.
  function automatic int count_for(input real t_discharge);
    int n;
    n = 0;
    while (n < COUNT_MAX && (n + 0.5) * TCLK + GCLK_DELAY < t_discharge)
      n++;
    return n;
  endfunction

  // ---------------------------------------------------------------------------
  // One conversion
  // ---------------------------------------------------------------------------
  // t_start and t_stop are the comparator edges that the protocol takes,
  // t_stop < 0 means that no stop edge followed the start, and stuck marks a
  // cmp_eod that never leaves "above".
  task automatic predict(input real t_start, input real t_stop,
                         input bit coarse, input bit stuck, output real width,
                         output int count, output bit ovr,
                         output bit timeout);
    real start_sync, stop_sync, close_edge, window_end;

    start_sync = sync_edge(t_start + SEEN_DELAY);
    close_edge = start_sync + timeout_clocks(coarse) * TCLK;
    stop_sync  = t_stop < 0.0 ? 1.0e9 : sync_edge(t_stop + SEEN_DELAY);

    timeout = stop_sync > close_edge + 0.01;
    window_end = t_stop < 0.0 ? 1.0e9 : t_stop + CLOSE_DELAY;
    if (timeout && close_edge + GATE_FALL < window_end)
      window_end = close_edge + GATE_FALL;
    // the window gate swallows a pulse shorter than its rising delay
    width = window_end - (t_start + OPEN_DELAY);
    if (width < GATE_RISE) width = 0.0;

    count = count_for(stuck ? 1.0e9 : width * ratio(coarse));
    ovr   = timeout || count > full_scale(coarse);
  endtask

endpackage
