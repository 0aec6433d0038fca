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

  // Event paths of the timed cell models: an and gate and two delay gates,
  // the flop, then the window gate. The window closes on the stop flop's Q
  // through an inverter.
  localparam real CHAIN        = 0.106 + 2 * 0.464;
  localparam real OPEN_DELAY   = CHAIN + 0.287 + 0.170;
  localparam real CLOSE_DELAY  = CHAIN + 0.287 + 0.040 + 0.150;
  localparam real SEEN_DELAY   = CHAIN + 0.287;
  localparam real GATE_FALL    = 0.150;
  localparam real GATE_RISE    = 0.170;
  localparam real GCLK_DELAY   = 0.175;

  // The start request passes a buffer ahead of the order pair, so a stop
  // less than LEAN after the start is taken as first. Outside the delay mode
  // the start flop clears an early stop, and stop_allowed rises through the
  // flop's reset and the nor.
  localparam real LEAN         = 0.090;
  localparam real SETUP        = 0.186;
  localparam real EARLY_CLEAR  = SEEN_DELAY + 0.262 + 0.079 + SETUP - CHAIN;
  // An output that was high at arming enters the chain once its level latch
  // has released the and gate's B input.
  localparam real FRESH_LAG    = 0.156;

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
  // Four gates on each comparator input, in the order start +, start -,
  // stop +, stop -:
  //   start + vin1 r90  r50 vin2     start - r10  vin1 r50 vin2
  //   stop  + vin1 r10  r50 vin2     stop  - r90  vin1 r50 vin2
  function automatic logic [15:0] selects(input logic [1:0] mode, input bit fall1,
                                          input bit fall2, input bit swap);
    int  start_plus, start_minus, stop_plus, stop_minus;
    bit  first_vin2, second_vin2, start_fall, stop_fall;
    logic [15:0] gates;

    case (mode)
      2'b00: begin
        start_plus = 0;  start_minus = 4;  stop_plus = 8;  stop_minus = 12;
      end
      2'b01: begin
        start_plus = 1;  start_minus = 5;  stop_plus = 9;  stop_minus = 13;
      end
      default: begin
        first_vin2  = mode == 2'b11 && swap;
        second_vin2 = mode == 2'b11 && !swap;
        start_fall  = mode == 2'b11 && swap ? fall2 : fall1;
        stop_fall   = mode == 2'b10 ? !fall1 : swap ? fall1 : fall2;
        // the input against r50, on the side that makes its edge rise
        if (start_fall) begin
          start_plus  = 2;
          start_minus = first_vin2 ? 7 : 5;
        end else begin
          start_plus  = first_vin2 ? 3 : 0;
          start_minus = 6;
        end
        if (stop_fall) begin
          stop_plus  = 10;
          stop_minus = second_vin2 ? 15 : 13;
        end else begin
          stop_plus  = second_vin2 ? 11 : 8;
          stop_minus = 14;
        end
      end
    endcase

    gates = '0;
    gates[start_plus]  = 1'b1;
    gates[start_minus] = 1'b1;
    gates[stop_plus]   = 1'b1;
    gates[stop_minus]  = 1'b1;
    return gates;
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
  // Event order
  // ---------------------------------------------------------------------------
  // Rising comparator edges of one conversion, in time order
  localparam int MAX_EDGES = 64;
  real start_edges[0:MAX_EDGES-1], stop_edges[0:MAX_EDGES-1];
  int  start_count = 0, stop_count = 0;
  real start_fall, stop_fall;

  task automatic clear_edges();
    start_count = 0;
    stop_count  = 0;
    start_fall  = -1.0;
    stop_fall   = -1.0;
  endtask

  // first fall of each output after arming
  task automatic record_falls(input real t, input bit start);
    if (start && start_fall < 0.0) start_fall = t;
    if (!start && stop_fall < 0.0) stop_fall = t;
  endtask

  // An edge right after the first fall of an output that was high at arming
  // reaches the chain late.
  function automatic real chain_edge(input real t_edge, input real t_fall);
    if (t_fall >= 0.0 && t_fall < t_edge && t_fall + FRESH_LAG > t_edge)
      return t_fall + FRESH_LAG;
    return t_edge;
  endfunction

  task automatic record_start(input real t);
    if (start_count < MAX_EDGES) begin
      start_edges[start_count] = t;
      start_count++;
    end
  endtask

  task automatic record_stop(input real t);
    if (stop_count < MAX_EDGES) begin
      stop_edges[stop_count] = t;
      stop_count++;
    end
  endtask

  // The first start edge after arming opens the window. A stop edge before
  // it, or less than LEAN after it, is early: the delay mode then never
  // closes on a stop and times out, the other modes close on the next stop
  // edge once the start flop has cleared the early stop.
  task automatic order(input real armed_at, input bit delay_mode,
                       output real t_start, output real t_stop, output bit early);
    t_start = -1.0;
    t_stop  = -1.0;
    early   = 1'b0;
    for (int i = 0; i < start_count; i++)
      if (t_start < 0.0 && start_edges[i] > armed_at) t_start = start_edges[i];
    if (t_start < 0.0) return;

    for (int i = 0; i < stop_count; i++)
      if (stop_edges[i] > armed_at && stop_edges[i] < t_start + LEAN) early = 1'b1;
    if (early && delay_mode) return;

    for (int i = 0; i < stop_count; i++)
      if (t_stop < 0.0 && stop_edges[i] >= t_start + LEAN &&
          (!early || stop_edges[i] >= t_start + EARLY_CLEAR))
        t_stop = stop_edges[i];
  endtask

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
