// =============================================================================
// ctrl_tb.sv                           self-checking bench and reset test
// =============================================================================

`timescale 1ns/10fs

module ctrl_tb;
  import ctrl_model::*;

  // ---------------------------------------------------------------------------
  // Limits and analog constants
  // ---------------------------------------------------------------------------
  localparam int  MAX_CYCLES  = 40000;
  localparam int  READY_LIMIT = 120;
  localparam int  DONE_LIMIT  = 200;
  localparam real VDRV        = 1.2;
  localparam real VBASE       = 0.38;
  localparam real CAP_PF      = 1.0;
  localparam real STEP        = 0.001;

  // ---------------------------------------------------------------------------
  // Clock and pins
  // ---------------------------------------------------------------------------
  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;

  // rst_n starts unknown, as the logic rail comes up, and then goes low
  initial #0.05 rst_n = 1'b0;
  logic mode1 = 1'b0, mode0 = 1'b0, range = 1'b0;
  logic fall1 = 1'b0, fall2 = 1'b0, swap = 1'b0;
  logic start_evt, stop_evt, eod;

  wire sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7;
  wire sel8, sel9, sel10, sel11, sel12, sel13, sel14, sel15;
  wire chg, dis, rst, eod_clk, eod_clr, coarse;
  wire count5, count4, count3, count2, count1, count0;
  wire done, ovr, ready;

  wire [15:0] sel   = {sel15, sel14, sel13, sel12, sel11, sel10, sel9, sel8,
                       sel7, sel6, sel5, sel4, sel3, sel2, sel1, sel0};
  wire [5:0]  count = {count5, count4, count3, count2, count1, count0};
  wire [30:0] outputs = {sel, chg, dis, rst, eod_clk, eod_clr, coarse, count, done, ovr, ready};

  initial begin
    #(CLOCK_PHASE);
    forever begin
      clk = 1'b1;
      #(TCLK / 2);
      clk = 1'b0;
      #(TCLK / 2);
    end
  end

  ctrl dut (
    .clk(clk), .rst_n(rst_n), .mode1(mode1), .mode0(mode0), .range(range),
    .fall1(fall1), .fall2(fall2), .swap(swap),
    .start_evt(start_evt), .stop_evt(stop_evt), .eod(eod),
    .sel0(sel0), .sel1(sel1), .sel2(sel2), .sel3(sel3), .sel4(sel4), .sel5(sel5),
    .sel6(sel6), .sel7(sel7), .sel8(sel8), .sel9(sel9), .sel10(sel10), .sel11(sel11),
    .sel12(sel12), .sel13(sel13), .sel14(sel14), .sel15(sel15),
    .chg(chg), .dis(dis), .rst(rst), .eod_clk(eod_clk), .eod_clr(eod_clr),
    .coarse(coarse),
    .count5(count5), .count4(count4), .count3(count3), .count2(count2),
    .count1(count1), .count0(count0),
    .done(done), .ovr(ovr), .ready(ready)
  );

  // ---------------------------------------------------------------------------
  // Book-keeping
  // ---------------------------------------------------------------------------
  int failures = 0;
  int unknown_outputs = 0;
  int cycles = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %.3f ns: %s", $realtime, what);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) fail(what);
  endtask

  task automatic sample_unknowns(input string where);
    int n;
    n = 0;
    for (int i = 0; i < 31; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) n++;
    if (n > 0) $display("UNKNOWN %.3f ns: %0d output bits at %s", $realtime, n, where);
    unknown_outputs += n;
  endtask

  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) begin
      $display("ERROR: cycle limit of %0d reached", MAX_CYCLES);
      $fatal(1);
    end
  end

  // ---------------------------------------------------------------------------
  // Input matrix, ladder and event comparators
  // ---------------------------------------------------------------------------
  real vin1 = 0.0, vin2 = 0.0;
  real startp, startn, stopp, stopn;

  // An input with no gate closed, or with two, reads 0 V.
  function automatic real input_of(input logic [3:0] gates, input real v0, input real v1,
                                   input real v2, input real v3);
    case (gates)
      4'b0001: return v0;
      4'b0010: return v1;
      4'b0100: return v2;
      4'b1000: return v3;
      default: return 0.0;
    endcase
  endfunction

  always @(vin1 or vin2 or sel) begin
    startp = input_of(sel[3:0],   vin1,       0.9 * VDRV, 0.5 * VDRV, vin2);
    startn = input_of(sel[7:4],   0.1 * VDRV, vin1,       0.5 * VDRV, vin2);
    stopp  = input_of(sel[11:8],  vin1,       0.1 * VDRV, 0.5 * VDRV, vin2);
    stopn  = input_of(sel[15:12], 0.9 * VDRV, vin1,       0.5 * VDRV, vin2);
  end

  assign start_evt = en && startp > startn;
  assign stop_evt  = en && stopp > stopn;

  task automatic ramp(input int pin, input real target, input real duration);
    real from;
    int  steps;
    from  = pin == 1 ? vin1 : vin2;
    steps = $rtoi(duration / STEP + 0.5);
    for (int i = 1; i <= steps; i++) begin
      #(STEP);
      if (pin == 1) vin1 = from + (target - from) * i / steps;
      else          vin2 = from + (target - from) * i / steps;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Integrator and end-of-discharge comparator
  // ---------------------------------------------------------------------------
  real     vcap = VBASE;
  real     slope = 0.0;
  realtime last_update = 0.0;
  logic    eod_latch = 1'b1;
  bit      eod_stuck = 1'b0;
  real     eod_lead = -1.0;

  // The sink switches half a period after dis rises, about as long as the
  // core's driver takes at tt (1.1 ns), so the first sample falls half a
  // period after it.
  logic sink = 1'b0;

  always @(dis) sink <= #(TCLK / 2) dis;

  function automatic real vcap_now();
    return vcap + slope * ($realtime - last_update);
  endfunction

  always @(chg or sink or rst or en or coarse) begin
    vcap        = vcap_now();
    last_update = $realtime;
    if (rst !== 1'b0 || !en) vcap = VBASE;
    slope = 0.0;
    if (rst === 1'b0 && en) begin
      if (chg === 1'b1) slope += (coarse ? 8.0 : 80.0) * 1.0e-3 / CAP_PF;
      if (sink === 1'b1) slope -= (coarse ? 4.0 : 5.0) * 1.0e-3 / CAP_PF;
    end
  end

  // A non-negative eod_lead overrides the delay model and lands every
  // decision that long before the next rising clock edge.
  always @(posedge eod_clk) begin : eod_decision
    real overdrive, delay;
    overdrive = vcap_now() - VBASE;
    delay = eod_lead >= 0.0 ? TCLK - GCLK_DELAY - eod_lead : eod_delay(overdrive);
    eod_latch <= #(delay) overdrive > 0.0;
  end

  always @(posedge eod_clr) eod_latch = 1'b1;

  assign eod = en && (eod_stuck || eod_clr || eod_latch);

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  real chg_rise = -1.0, chg_width = 0.0;
  int  chg_pulses = 0;
  real done_rise = -1.0, done_fall = -1.0;
  int  done_pulses = 0;
  real clear_rise = -1.0, dis_rise = -1.0;

  always @(posedge start_evt) if (rst_n) record_start($realtime);
  always @(negedge start_evt) if (rst_n) record_falls($realtime, 1'b1);
  always @(negedge stop_evt)  if (rst_n) record_falls($realtime, 1'b0);
  always @(posedge stop_evt)  if (rst_n) record_stop($realtime);

  always @(posedge chg) begin
    chg_rise = $realtime;
    chg_pulses++;
  end
  always @(negedge chg) if (chg_rise >= 0.0) chg_width += $realtime - chg_rise;

  always @(posedge done) begin
    done_rise = $realtime;
    done_pulses++;
  end
  always @(negedge done) if (done_rise >= 0.0) begin
    done_fall = $realtime;
    if (rst_n) check(done_fall - done_rise > TCLK - 0.01 && done_fall - done_rise < TCLK + 0.01,
                     "done is not exactly one clock wide");
  end

  always @(posedge eod_clr) clear_rise = $realtime;

  // margin from the last eod fall of a discharge to the next rising clock edge
  real eod_margin = -1.0;

  always @(negedge eod) if (dis === 1'b1) begin : eod_fall
    real fall;
    fall = $realtime;
    @(posedge clk);
    eod_margin = $realtime - fall;
  end

  always @(posedge dis) begin
    dis_rise = $realtime;
    check(clk === 1'b1, "discharge did not start on a rising clock edge");
    check(clear_rise > dis_rise - TCLK - 0.01 && clear_rise < dis_rise - TCLK + 0.01,
          "eod_clr did not precede the discharge by one clock");
    #0.01 check(eod_clr === 1'b0, "eod_clr still high after the discharge started");
  end

  always @(posedge eod_clk) check(dis === 1'b1, "eod_clk ran outside the discharge");

  always @(posedge clk or negedge clk) begin
    #0.01;
    if (rst_n) begin
      check(!(rst === 1'b1 && (chg === 1'b1 || dis === 1'b1)), "rst high while chg or dis is high");
      check(!(ready === 1'b1 && (dis === 1'b1 || done === 1'b1 || rst === 1'b1)),
            "ready high outside the armed state");
    end
  end

  // ---------------------------------------------------------------------------
  // Conversion steps
  // ---------------------------------------------------------------------------
  logic [1:0] applied_mode = 2'b00;
  bit         applied_range = 1'b0;
  logic [2:0] applied_edges = 3'b000;  // fall1 fall2 swap
  logic [2:0] next_edges = 3'b000;
  real        ready_time = -1.0;
  bit         ready_seen = 1'b0;
  int         rearm_expected = N_REARM;
  int         rearm_clocks = -1;

  task automatic set_pins(input logic [1:0] mode, input bit coarse_range);
    {mode1, mode0} = mode;
    range = coarse_range;
    {fall1, fall2, swap} = next_edges;
  endtask

  function automatic logic [15:0] applied_selects();
    return selects(applied_mode, applied_edges[2], applied_edges[1], applied_edges[0]);
  endfunction

  task automatic wait_ready(input string name);
    int n;
    n = 0;
    while (ready !== 1'b1 && n < READY_LIMIT) begin
      @(posedge clk);
      #0.02;
      n++;
    end
    ready_seen = ready === 1'b1;
    if (!ready_seen) begin
      fail({name, ": ready did not rise"});
      return;
    end
    ready_time = $realtime;
    check(sel === applied_selects(), {name, ": matrix selects do not match the mode and edges"});
    check($countones(sel[3:0]) == 1 && $countones(sel[7:4]) == 1 &&
          $countones(sel[11:8]) == 1 && $countones(sel[15:12]) == 1,
          {name, ": not exactly one gate on each comparator input"});
    check(coarse === applied_range, {name, ": coarse does not match the range"});
    rearm_clocks = -1;
    if (done_fall > 0.0) begin
      rearm_clocks = $rtoi(($realtime - done_fall) / TCLK + 0.5);
      check($realtime - done_fall > rearm_expected * TCLK - 0.1 &&
            $realtime - done_fall < rearm_expected * TCLK + 0.1,
            $sformatf("%s: re-arm took %0d clocks, not %0d", name, rearm_clocks, rearm_expected));
    end
    clear_edges();
    chg_width   = 0.0;
    chg_pulses  = 0;
    done_pulses = 0;
  endtask

  // Waits for done and checks the result against the model. The pins for the
  // next conversion are set before done, since they are sampled at re-arm.
  task automatic finish(input string name, input logic [1:0] next_mode, input bit next_range,
                        input int literal);
    int   n, exp_count;
    bit   exp_ovr, exp_timeout, early;
    real  exp_width, t_start, t_stop;
    logic [1:0] mode_used;
    logic [2:0] edges_used;
    bit   range_used;

    mode_used  = applied_mode;
    edges_used = applied_edges;
    range_used = applied_range;
    set_pins(next_mode, next_range);

    n = 0;
    while (done !== 1'b1 && n < DONE_LIMIT) begin
      @(posedge clk);
      #0.02;
      n++;
    end
    if (done !== 1'b1) begin
      fail({name, ": done did not rise"});
      return;
    end
    applied_mode   = next_mode;
    applied_range  = next_range;
    applied_edges  = next_edges;
    rearm_expected = next_range == range_used ? N_REARM_SHORT : N_REARM;

    // events that the protocol takes
    order(ready_time, mode_used == 2'b11, t_start, t_stop, early);
    if (t_start < 0.0) begin
      fail({name, ": no start edge was recorded"});
      return;
    end

    predict(chain_edge(t_start, start_fall), t_stop < 0.0 ? t_stop : chain_edge(t_stop, stop_fall),
            range_used, eod_stuck, exp_width, exp_count, exp_ovr, exp_timeout);
    $display("%-36s mode %b edges %b range %0d  count %2d (model %2d)  ovr %0d (model %0d)  window %7.3f ns (model %7.3f)%s",
             name, mode_used, edges_used, range_used, count, exp_count, ovr, exp_ovr, chg_width,
             exp_width, early ? "  early stop" : "");

    check(count === exp_count[5:0], {name, ": count differs from the model"});
    check(ovr === exp_ovr, {name, ": ovr differs from the model"});
    check(chg_width > exp_width - 0.002 && chg_width < exp_width + 0.002,
          {name, ": charge window differs from the model"});
    check(chg_pulses <= 1, {name, ": more than one charge window"});
    check(done_pulses == 1, {name, ": done did not pulse once"});
    if (literal >= 0)
      check(count === literal[5:0], $sformatf("%s: count is not %0d", name, literal));

    @(negedge done);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus shapes
  // ---------------------------------------------------------------------------
  // Delay mode, vin2 rising interval after vin1, 200 ps edges.
  task automatic delay_edges(input real lead, input real interval);
    #(lead);
    fork
      ramp(1, VDRV, 0.2);
      begin
        #(interval);
        ramp(2, VDRV, 0.2);
      end
    join
  endtask

  task automatic inputs_low();
    fork
      ramp(1, 0.0, 0.2);
      ramp(2, 0.0, 0.2);
    join
  endtask

  task automatic make_edge(input int pin, input bit falling, input real duration);
    ramp(pin, falling ? 0.0 : VDRV, duration);
  endtask

  // both inputs ahead of their selected edges, or already past them
  task automatic input_levels(input bit fall_vin1, input bit fall_vin2, input bit past);
    fork
      make_edge(1, !(fall_vin1 ^ past), 0.2);
      make_edge(2, !(fall_vin2 ^ past), 0.2);
    join
  endtask

  // Delay mode edges of a selection. The stop edge follows the start edge by
  // interval, or leads it when interval is negative.
  task automatic selected_edges(input bit fall_vin1, input bit fall_vin2, input bit swap_inputs,
                                input real lead, input real interval);
    int first, second;
    bit first_fall, second_fall;
    first       = swap_inputs ? 2 : 1;
    second      = swap_inputs ? 1 : 2;
    first_fall  = swap_inputs ? fall_vin2 : fall_vin1;
    second_fall = swap_inputs ? fall_vin1 : fall_vin2;
    #(lead);
    if (interval >= 0.0)
      fork
        make_edge(first, first_fall, 0.2);
        begin
          #(interval);
          make_edge(second, second_fall, 0.2);
        end
      join
    else
      fork
        make_edge(second, second_fall, 0.2);
        begin
          #(-interval);
          make_edge(first, first_fall, 0.2);
        end
      join
  endtask

  task automatic power_up(input string name);
    #(3.3);
    en = 1'b1;
    #(10.0);
    rst_n = 1'b1;
    wait_ready(name);
  endtask

  // Crossing in discharge clocks after the discharge starts, converted back to
  // the event interval through the model's path delays.
  function automatic real interval_for(input real crossing_clocks, input bit coarse_range);
    return (crossing_clocks * TCLK + GCLK_DELAY) / ratio(coarse_range)
           + (OPEN_DELAY - CLOSE_DELAY);
  endfunction

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  real t_release, t_selects;

  initial begin
    // reset test
    set_pins(2'b11, 1'b0);
    repeat (4) @(posedge clk);
    #0.5;
    sample_unknowns("reset held");
    check(sel === 16'd0 && chg === 1'b0 && dis === 1'b0 && rst === 1'b1 && ready === 1'b0 &&
          count === 6'd0 && done === 1'b0 && ovr === 1'b0 && eod_clr === 1'b0,
          "reset values while rst_n is low");

    // wake
    en = 1'b1;
    #(7.1);
    rst_n     = 1'b1;
    t_release = $realtime;
    @(posedge clk);
    #0.1 sample_unknowns("one clock after release");
    wait (sel !== 16'd0);
    t_selects = $realtime;
    check(t_selects - t_release > SYNC_EDGES * TCLK && t_selects - t_release < (SYNC_EDGES + 1) * TCLK,
          "selects not applied at the first clock after the reset synchroniser");
    applied_mode  = 2'b11;
    applied_range = 1'b0;
    repeat (5) @(posedge clk);
    #0.1 sample_unknowns("five clocks after release");
    check(rst === 1'b1 && ready === 1'b0, "rst or ready wrong during wake");
    wait_ready("wake");
    check(ready_time - t_selects > N_WAKE * TCLK - 0.1 && ready_time - t_selects < N_WAKE * TCLK + 0.1,
          "wake did not take N_WAKE clocks after the selects");
    check(rst === 1'b0, "rst still high at ready");
    sample_unknowns("ready");

    // crossing at 12.8 discharge clocks reads 13
    fork
      delay_edges(4.0, interval_for(12.8, 1'b0));
      finish("crossing 12.8 clocks", 2'b11, 1'b0, 13);
    join
    inputs_low();
    wait_ready("crossing 16.0");

    // crossing just above 16.0 discharge clocks reads 16
    fork
      delay_edges(4.0, interval_for(16.0, 1'b0) + 0.001);
      finish("crossing 16.0 clocks", 2'b11, 1'b0, 16);
    join
    inputs_low();
    wait_ready("crossing 1 ps before sample");

    // crossing 1 ps before a sample decides at the slowest delay
    eod_margin = -1.0;
    fork
      delay_edges(4.0, interval_for(12.5 - 0.0004, 1'b0));
      finish("crossing 1 ps before sample", 2'b11, 1'b0, 12);
    join
    $display("%-36s eod fell %.3f ns before the clock edge", "crossing 1 ps before sample",
             eod_margin);
    check(eod_margin > TCLK - GCLK_DELAY - EOD_SLOWEST - 0.01 &&
          eod_margin < TCLK - GCLK_DELAY - EOD_SLOWEST + 0.01,
          "slowest eod decision not exercised");
    inputs_low();
    wait_ready("late eod");

    // eod falls 0.7 ns before the clock edge, as seen at ss_cold
    eod_lead   = 0.7;
    eod_margin = -1.0;
    fork
      delay_edges(5.0, 2.0);
      finish("delay 2.0 ns, eod late", 2'b11, 1'b0, 13);
    join
    eod_lead = -1.0;
    $display("%-36s eod fell %.3f ns before the clock edge", "delay 2.0 ns, eod late", eod_margin);
    check(eod_margin > 0.69 && eod_margin < 0.71, "late eod case missed its timing");
    inputs_low();
    wait_ready("delay 2 ns");

    // specification case, 2.0 ns delay
    fork
      delay_edges(5.0, 2.0);
      finish("delay 2.0 ns fine", 2'b10, 1'b1, 13);
    join
    inputs_low();
    wait_ready("coarse pulse");

    // coarse 20 ns pulse reads 16
    fork
      begin
        #(5.0);
        ramp(1, VDRV, 0.2);
        #(19.8);
        ramp(1, 0.0, 0.2);
      end
      finish("pulse 20 ns coarse", 2'b11, 1'b0, 16);
    join
    wait_ready("short intervals");

    // short intervals: 0 ns is a stop first and times out, 0.2 and 0.5 ns read 1 and 3
    begin
      real intervals[3];
      int  readings[3];
      intervals = '{0.0, 0.2, 0.5};
      readings  = '{63, 1, 3};
      for (int i = 0; i < 3; i++) begin
        fork
          delay_edges(4.0, intervals[i]);
          finish($sformatf("interval %.1f ns", intervals[i]), i < 2 ? 2'b11 : 2'b00, 1'b0,
                 readings[i]);
        join
        inputs_low();
        wait_ready("four conversions");
      end
    end

    // four conversions on one enable, with mode and range changes
    fork
      begin
        #(4.0);
        ramp(1, VDRV, 1.0);
      end
      finish("rise 1 ns (mode 00)", 2'b01, 1'b0, -1);
    join
    wait_ready("fall");
    fork
      begin
        #(4.0);
        ramp(1, 0.0, 1.5);
      end
      finish("fall 1.5 ns (mode 01)", 2'b10, 1'b1, -1);
    join
    wait_ready("pulse");
    fork
      begin
        #(4.0);
        ramp(1, VDRV, 0.2);
        #(23.8);
        ramp(1, 0.0, 0.2);
      end
      finish("pulse 24 ns (mode 10)", 2'b11, 1'b0, -1);
    join
    wait_ready("delay");
    fork
      delay_edges(4.0, 1.3);
      finish("delay 1.3 ns (mode 11)", 2'b11, 1'b0, -1);
    join
    inputs_low();
    wait_ready("re-arm cases");

    // re-arm time, same range and both range changes
    begin
      string steps[4];
      bit    ranges[4];
      int    clocks[4];
      steps  = '{"re-arm fine to fine", "re-arm fine to coarse", "re-arm coarse to coarse",
                 "re-arm coarse to fine"};
      ranges = '{1'b0, 1'b1, 1'b1, 1'b0};
      clocks = '{N_REARM_SHORT, N_REARM, N_REARM_SHORT, N_REARM};
      for (int i = 0; i < 4; i++) begin
        fork
          delay_edges(4.0, 1.0);
          finish(steps[i], 2'b11, ranges[i], -1);
        join
        inputs_low();
        wait_ready(steps[i]);
        $display("%-36s %0d clocks from done to ready", steps[i], rearm_clocks);
        check(rearm_clocks == clocks[i],
              $sformatf("%s took %0d clocks, not %0d", steps[i], rearm_clocks, clocks[i]));
      end
    end

    // stop before start in every mode
    fork
      begin
        #(4.0);
        ramp(2, VDRV, 0.2);
        #(8.0);
        ramp(1, VDRV, 0.2);
      end
      finish("stop first, delay, timeout", 2'b11, 1'b0, 63);
    join
    inputs_low();
    wait_ready("stop first, delay again");
    fork
      begin
        #(4.0);
        ramp(2, VDRV, 0.2);
        #(5.0);
        ramp(2, 0.0, 0.2);
        #(5.0);
        ramp(1, VDRV, 0.2);
        #(1.3);
        ramp(2, VDRV, 0.2);
      end
      finish("stop first, delay, later stop", 2'b00, 1'b0, 63);
    join
    fork
      ramp(1, 0.5 * VDRV, 0.2);
      ramp(2, 0.0, 0.2);
    join
    wait_ready("stop first, rise");
    fork
      begin
        #(4.0);
        ramp(1, VDRV, 0.5);
        #(5.0);
        ramp(1, 0.0, 1.0);
        #(5.0);
        ramp(1, VDRV, 2.0);
      end
      finish("stop first, rise, next", 2'b01, 1'b0, -1);
    join
    ramp(1, 0.5 * VDRV, 0.2);
    wait_ready("stop first, fall");
    fork
      begin
        #(4.0);
        ramp(1, 0.0, 0.5);
        #(5.0);
        ramp(1, VDRV, 1.0);
        #(5.0);
        ramp(1, 0.0, 2.0);
      end
      finish("stop first, fall, next", 2'b10, 1'b0, -1);
    join
    ramp(1, VDRV, 0.2);

    // pulse mode with vin1 high at re-arm, stop first
    wait_ready("vin1 high at re-arm");
    check(start_evt === 1'b1, "start comparator not high at re-arm with vin1 high");
    fork
      begin
        #(4.0);
        ramp(1, 0.0, 0.2);
        #(5.0);
        ramp(1, VDRV, 0.2);
        #(2.3);
        ramp(1, 0.0, 0.2);
      end
      finish("vin1 high at re-arm, pulse", 2'b10, 1'b1, -1);
    join
    ramp(1, VDRV, 0.2);
    wait_ready("stop first, pulse coarse, timeout");
    fork
      begin
        #(4.0);
        ramp(1, 0.0, 0.2);
        #(5.0);
        ramp(1, VDRV, 0.2);
      end
      finish("stop first, pulse, timeout", 2'b11, 1'b0, -1);
    join
    ramp(1, 0.0, 0.2);
    wait_ready("over full scale");

    // windows beyond full scale
    fork
      delay_edges(4.0, 5.0);
      finish("delay 5 ns fine, over", 2'b11, 1'b0, -1);
    join
    inputs_low();
    wait_ready("timeout, late stop");
    fork
      delay_edges(4.0, 30.0);
      finish("delay 30 ns fine, timeout", 2'b11, 1'b0, 63);
    join
    inputs_low();
    wait_ready("eod stuck");

    // counter saturation with the latch stuck above
    eod_stuck = 1'b1;
    fork
      delay_edges(4.0, 1.0);
      finish("eod stuck above, saturates", 2'b11, 1'b0, 63);
    join
    eod_stuck = 1'b0;
    inputs_low();
    check(ovr === 1'b1, "ovr not held after a saturated count");
    wait_ready("random");
    check(ovr === 1'b1, "ovr not held until the next result");

    // fixed-seed sweep of fine delays
    begin
      int  seed;
      real interval, lead;
      seed = 20261;
      for (int i = 0; i < 8; i++) begin
        interval = 0.001 * ($unsigned($random(seed)) % 4201);
        lead     = 2.0 + 0.001 * ($unsigned($random(seed)) % 2501);
        fork
          delay_edges(lead, interval);
          finish($sformatf("random delay %.3f ns", interval), 2'b11, 1'b0, -1);
        join
        inputs_low();
        wait_ready("random");
      end
    end

    // order margin: stops just after the start, delay mode
    begin
      real offsets[8], last_first, first_start;
      offsets     = '{0.060, 0.070, 0.080, 0.085, 0.095, 0.100, 0.110, 0.120};
      last_first  = -1.0;
      first_start = -1.0;
      for (int i = 0; i < 8; i++) begin
        fork
          selected_edges(1'b0, 1'b0, 1'b0, 4.0, offsets[i]);
          finish($sformatf("stop %.3f ns after the start", offsets[i]), 2'b11, 1'b0, -1);
        join
        if (ovr === 1'b1) last_first = offsets[i];
        else if (first_start < 0.0) first_start = offsets[i];
        inputs_low();
        wait_ready("order margin");
      end
      $display("order margin: stop first up to %.0f ps after the start, start first from %.0f ps",
               1000.0 * last_first, 1000.0 * first_start);
      check(last_first < first_start && first_start < 0.2,
            "order margin not between 0 and 0.2 ns");
    end

    // every edge selection, changed at each re-arm on one enable
    begin
      bit  fall_vin1, fall_vin2, swap_inputs;
      real gaps[3];
      gaps = '{0.1, 0.3, 0.6};
      for (int selection = 0; selection < 8; selection++) begin
        {fall_vin1, fall_vin2, swap_inputs} = selection[2:0];
        next_edges = selection[2:0];

        // 2 ns reads 13
        input_levels(fall_vin1, fall_vin2, 1'b0);
        if (selection > 0) wait_ready($sformatf("delay %03b", selection[2:0]));
        fork
          selected_edges(fall_vin1, fall_vin2, swap_inputs, 4.0, 2.0);
          finish($sformatf("delay %03b 2.0 ns", selection[2:0]), 2'b11, 1'b0, 13);
        join

        // both inputs past their edges at arm raise no event
        wait_ready($sformatf("delay %03b past", selection[2:0]));
        check(start_evt === 1'b1 && stop_evt === 1'b1,
              $sformatf("delay %03b: comparators not high with both inputs past their edges",
                        selection[2:0]));
        fork
          begin
            #(4.0);
            make_edge(swap_inputs ? 2 : 1, !(swap_inputs ? fall_vin2 : fall_vin1), 0.2);
            #(1.0);
            make_edge(swap_inputs ? 1 : 2, !(swap_inputs ? fall_vin1 : fall_vin2), 0.2);
            selected_edges(fall_vin1, fall_vin2, swap_inputs, 2.0, 2.0);
          end
          finish($sformatf("delay %03b past at arm, 2.0 ns", selection[2:0]), 2'b11, 1'b0, 13);
        join

        // a stop first sets ovr, and the window times out
        for (int i = 0; i < 3; i++) begin
          logic [1:0] next_mode;
          input_levels(fall_vin1, fall_vin2, 1'b0);
          wait_ready($sformatf("delay %03b stop first", selection[2:0]));
          next_mode = 2'b11;
          if (i == 2) begin
            next_edges = selection[2:0] + 3'd1;
            if (selection == 7) begin
              next_mode  = 2'b10;
              next_edges = 3'b011;
            end
          end
          fork
            selected_edges(fall_vin1, fall_vin2, swap_inputs, 4.0, -gaps[i]);
            finish($sformatf("delay %03b stop %.1f ns first", selection[2:0], gaps[i]), next_mode,
                   1'b0, 63);
          join
          check(ovr === 1'b1,
                $sformatf("delay %03b: stop %.1f ns first without ovr", selection[2:0], gaps[i]));
        end
      end
    end

    // pulse mode, high and low time; fall2 and swap are ignored
    begin
      real gaps[4];
      bit  low_time;
      gaps = '{0.1, 0.3, 0.6, 5.0};
      for (int polarity = 0; polarity < 2; polarity++) begin
        low_time   = polarity[0];
        next_edges = {low_time, !low_time, !low_time};
        inputs_low();
        make_edge(1, !low_time, 0.2);
        wait_ready("pulse");
        fork
          begin
            #(4.0);
            make_edge(1, low_time, 0.2);
            #(1.8);
            make_edge(1, !low_time, 0.2);
          end
          finish($sformatf("pulse %s 2.0 ns", low_time ? "low" : "high"), 2'b10, 1'b0, 13);
        join

        // vin1 past its start edge at arm, so its return is a stop first
        for (int i = 0; i < 4; i++) begin
          logic [1:0] next_mode;
          make_edge(1, low_time, 0.2);
          wait_ready("pulse past");
          check(start_evt === 1'b1, "start comparator not high with vin1 past its edge");
          next_mode = 2'b10;
          if (i == 3) begin
            next_mode  = low_time ? 2'b00 : 2'b10;
            next_edges = low_time ? 3'b111 : 3'b100;
          end
          fork
            begin
              #(4.0);
              make_edge(1, !low_time, STEP);
              #(gaps[i] - STEP);
              make_edge(1, low_time, STEP);
              #(2.0 - STEP);
              make_edge(1, !low_time, STEP);
            end
            // A start 0.1 ns after the fall reaches the chain when the level
            // latch releases, 56 ps late, and the pulse reads 12.
            finish($sformatf("pulse %s stop %.1f ns first", low_time ? "low" : "high", gaps[i]),
                   next_mode, 1'b0, i == 0 ? 12 : 13);
          join
        end
      end
    end

    // rise and fall time ignore the edge pins
    for (int selection = 0; selection < 2; selection++) begin
      bit falling;
      falling = selection[0];
      ramp(1, falling ? VDRV : 0.0, 0.2);
      wait_ready(falling ? "fall" : "rise");
      fork
        begin
          #(4.0);
          make_edge(1, falling, 2.5);
        end
        finish(falling ? "fall 2.0 ns, pins 111" : "rise 2.0 ns, pins 111", {1'b0, falling},
               1'b0, 13);
      join

      // vin1 past both edges at arm
      wait_ready("past");
      fork
        begin
          #(4.0);
          make_edge(1, !falling, 0.2);
          #(3.0);
          make_edge(1, falling, 2.5);
        end
        finish(falling ? "fall past at arm" : "rise past at arm", {1'b0, falling}, 1'b0, 13);
      join

      // a stop first is ignored
      ramp(1, 0.5 * VDRV, 0.2);
      wait_ready("stop first");
      if (selection == 1) next_edges = 3'b000;
      fork
        begin
          #(4.0);
          make_edge(1, falling, 0.5);
          #(3.0);
          make_edge(1, !falling, 0.5);
          #(3.0);
          make_edge(1, falling, 2.5);
        end
        finish(falling ? "fall stop first, next" : "rise stop first, next",
               selection == 0 ? 2'b01 : 2'b11, 1'b0, 13);
      join
    end
    inputs_low();
    wait_ready("en falls");

    // enable falls in the middle of a discharge
    fork
      delay_edges(4.0, 2.0);
      begin
        wait (dis === 1'b1);
        repeat (5) @(posedge clk);
        #(0.7);
        rst_n = 1'b0;
        en    = 1'b0;
        #(1.0);
        sample_unknowns("reset in discharge");
        check(sel === 16'd0 && chg === 1'b0 && dis === 1'b0 && rst === 1'b1 && ready === 1'b0 &&
              count === 6'd0 && done === 1'b0 && ovr === 1'b0 && eod_clr === 1'b0,
              "reset values after en fell in a discharge");
      end
    join
    inputs_low();
    repeat (5) @(posedge clk);
    #0.1 sample_unknowns("reset held after en fell");
    check(eod_clk === 1'b0, "eod_clk running in reset");
    done_fall = -1.0;
    set_pins(2'b11, 1'b0);
    applied_mode  = 2'b11;
    applied_range = 1'b0;
    power_up("after en fell");
    sample_unknowns("ready after en fell");
    fork
      delay_edges(4.0, 2.0);
      finish("delay 2.0 ns after en fell", 2'b11, 1'b0, 13);
    join

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
