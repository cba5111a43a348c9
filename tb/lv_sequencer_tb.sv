// ----------------------------------------------------------------------
// lv_sequencer_tb.sv  self-checking sequencer testbench
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module lv_sequencer_tb;

  import lv_sequencer_ref::*;

  localparam realtime PERIOD         = 20.0;
  localparam realtime CHECK_LEAD     = 3.0;
  localparam int      MAX_CANDIDATES = 16;
  localparam int      HISTORY        = 256;
  localparam int      EN_EVENTS      = 0;
  localparam int      RESET_EVENTS   = 1;
  localparam int      REPORT_LIMIT   = 20;
  localparam int      SEED           = 20261221;

  // An EN or RST_N edge this close to a rising clock edge may be taken by
  // either cycle. The window holds the setup and hold times of the kit's
  // dfrtp_1 at ss, -40 C and 1.6 V for clock and input slews up to 2 ns.
  localparam realtime SETUP = 1.5;
  localparam realtime HOLD  = 1.0;

  // ---- design under test ------------------------------------------------
  logic       clk         = 1'b0;
  logic       rst_n       = 1'b0;
  logic       en          = 1'b0;
  logic [5:0] wait_cycles = 6'd24;
  logic [3:0] phase       = 4'd0;
  logic       bias_en;
  logic       ready;
  logic       i_s;
  logic [3:0] i_m;
  logic       q_s;
  logic [3:0] q_m;

  lv_sequencer dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .en          (en),
    .wait_cycles (wait_cycles),
    .phase       (phase),
    .bias_en     (bias_en),
    .ready       (ready),
    .i_s         (i_s),
    .i_m         (i_m),
    .q_s         (q_s),
    .q_m         (q_m)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---- event history of EN and RST_N ------------------------------------
  realtime event_time  [2][HISTORY];
  logic    event_value [2][HISTORY];
  int      event_count [2];

  function automatic void record(int line, logic value);
    event_time[line][event_count[line] % HISTORY]  = $realtime;
    event_value[line][event_count[line] % HISTORY] = value;
    event_count[line]++;
  endfunction

  function automatic logic value_at(int line, realtime moment);
    for (int index = event_count[line] - 1;
         index >= 0 && index >= event_count[line] - HISTORY; index--)
      if (event_time[line][index % HISTORY] <= moment)
        return event_value[line][index % HISTORY];
    return 1'bx;
  endfunction

  function automatic bit changed_within(int line, realtime start_time, realtime finish_time);
    for (int index = event_count[line] - 1;
         index >= 0 && index >= event_count[line] - HISTORY; index--) begin
      if (event_time[line][index % HISTORY] < start_time)
        return 0;
      if (event_time[line][index % HISTORY] <= finish_time)
        return 1;
    end
    return 0;
  endfunction

  function automatic bit low_within(int line, realtime start_time, realtime finish_time);
    if (value_at(line, start_time) !== 1'b1)
      return 1;
    for (int index = event_count[line] - 1;
         index >= 0 && index >= event_count[line] - HISTORY; index--) begin
      if (event_time[line][index % HISTORY] <= start_time)
        return 0;
      if (event_time[line][index % HISTORY] <= finish_time &&
          event_value[line][index % HISTORY] !== 1'b1)
        return 1;
    end
    return 0;
  endfunction

  // ---- stimulus helpers ---------------------------------------------------
  int      seed            = SEED;
  bit      phase_random    = 0;
  realtime last_edge       = -PERIOD;
  int      pulses_missed   = 0;
  int      pulses_caught   = 0;
  int      pulses_window   = 0;
  int      stimulus_errors = 0;

  function automatic mode_t mode_of(model_t state);
    return state.mode;
  endfunction

  function automatic string mode_name(int mode);
    case (mode)
      MODE_OFF:     return "OFF";
      MODE_WAKE:    return "WAKE";
      MODE_RELEASE: return "RELEASE";
      default:      return "ON";
    endcase
  endfunction

  function automatic int draw(int span);
    return $unsigned($random(seed)) % span;
  endfunction

  task automatic set_en(logic value);
    en = value;
    record(EN_EVENTS, value);
  endtask

  task automatic set_reset(logic value);
    rst_n = value;
    record(RESET_EVENTS, value);
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic after_edge(realtime offset);
    @(posedge clk);
    if (offset > 0.0)
      #(offset);
  endtask

  always @(posedge clk)
    last_edge = $realtime;

  // PHASE and WAIT change on the falling edge only, so every rising edge
  // samples one settled word.
  always @(negedge clk)
    if (phase_random)
      phase = 4'(draw(16));

  always @(phase or wait_cycles)
    if ($realtime > 0.0 && ($realtime - last_edge < HOLD ||
                            $realtime - last_edge > PERIOD - SETUP)) begin
      stimulus_errors++;
      $display("%t  stimulus: PHASE or WAIT moved next to a clock edge", $realtime);
    end

  task automatic set_wait(int value);
    @(negedge clk);
    wait_cycles = 6'(value);
  endtask

  // A pulse starts at an offset after a rising edge and lasts less than a
  // period, so it can only cover the next rising edge.
  task automatic pulse(realtime start, realtime width);
    realtime finish;

    finish = start + width;
    if (start > HOLD && finish < PERIOD - SETUP)
      pulses_missed++;
    else if (start > HOLD && start < PERIOD - SETUP && finish > PERIOD + HOLD)
      pulses_caught++;
    else
      pulses_window++;

    after_edge(start);
    set_en(1'b1);
    #(width);
    set_en(1'b0);
  endtask

  task automatic drop(realtime start, realtime width);
    after_edge(start);
    set_en(1'b0);
    #(width);
    set_en(1'b1);
  endtask

  // ---- reference model and checks ------------------------------------
  model_t     candidates      [MAX_CANDIDATES];
  int         candidate_count = 1;
  model_t     offered         [MAX_CANDIDATES];
  int         offered_count;
  logic [5:0] wait_at_edge;
  logic [3:0] phase_at_edge;
  logic [3:0] phase_before;

  int checks          = 0;
  int failures        = 0;
  int reports         = 0;
  int overflows       = 0;
  int uncertain_edges = 0;

  int wait_reached_on    [64];
  int reset_in_mode      [4];
  int dropped_in_mode    [4];
  int phase_in_release   [16];
  int phase_in_on        [16];
  int changes_in_release = 0;
  int changes_in_on      = 0;
  int muted_checks       = 0;

  initial
    candidates[0] = RESET_STATE;

  always @(posedge clk) begin
    wait_at_edge  = wait_cycles;
    phase_at_edge = phase;
  end

  function automatic void offer(model_t item);
    for (int index = 0; index < offered_count; index++)
      if (offered[index] == item)
        return;
    if (offered_count == MAX_CANDIDATES) begin
      overflows++;
      return;
    end
    offered[offered_count] = item;
    offered_count++;
  endfunction

  function automatic void adopt_offered();
    for (int index = 0; index < offered_count; index++)
      candidates[index] = offered[index];
    candidate_count = offered_count;
  endfunction

  function automatic void offer_steps(model_t state, bit uncertain, logic sample);
    if (uncertain) begin
      offer(step(state, 1'b0, wait_at_edge, phase_at_edge));
      offer(step(state, 1'b1, wait_at_edge, phase_at_edge));
    end else
      offer(step(state, sample, wait_at_edge, phase_at_edge));
  endfunction

  function automatic int misses(outputs_t expected, outputs_t actual);
    int count;
    count = 0;
    count += (actual[0]    !== expected[0]);
    count += (actual[1]    !== expected[1]);
    count += (actual[2]    !== expected[2]);
    count += (actual[6:3]  !== expected[6:3]);
    count += (actual[7]    !== expected[7]);
    count += (actual[11:8] !== expected[11:8]);
    return count;
  endfunction

  // Every candidate that matches all six outputs stays. When none does,
  // the outputs that the closest candidates miss count as failures and
  // those candidates carry on, so one fault is not counted forever.
  function automatic void compare(realtime edge_time);
    outputs_t actual;
    int       fewest;
    int       count [MAX_CANDIDATES];

    actual = {q_m, q_s, i_m, i_s, ready, bias_en};
    fewest = 7;
    for (int index = 0; index < candidate_count; index++) begin
      count[index] = misses(outputs(candidates[index]), actual);
      if (count[index] < fewest)
        fewest = count[index];
    end

    checks   += 6;
    failures += fewest;

    if (fewest > 0 && reports < REPORT_LIMIT) begin
      reports++;
      $display("%t  edge %t  mode %s  WAIT %0d  PHASE %0d  expected %03h  got %03h",
               $realtime, edge_time, mode_name(mode_of(candidates[0])), wait_at_edge,
               phase_at_edge, outputs(candidates[0]), actual);
    end

    offered_count = 0;
    for (int index = 0; index < candidate_count; index++)
      if (count[index] == fewest)
        offer(candidates[index]);
    adopt_offered();
  endfunction

  function automatic void tally(bit known_before, mode_t mode_before, bit reset_seen);
    mode_t mode_after;

    if (!known_before || candidate_count != 1)
      return;
    mode_after = mode_of(candidates[0]);

    if (reset_seen)
      reset_in_mode[mode_before]++;
    else if (mode_after == MODE_OFF && mode_before != MODE_OFF)
      dropped_in_mode[mode_before]++;

    if (mode_before == MODE_RELEASE && mode_after == MODE_ON)
      wait_reached_on[wait_at_edge]++;

    case (mode_after)
      MODE_RELEASE: phase_in_release[phase_at_edge]++;
      MODE_ON:      phase_in_on[phase_at_edge]++;
      default:      muted_checks++;
    endcase

    if (mode_before == mode_after && phase_at_edge != phase_before) begin
      if (mode_after == MODE_RELEASE)
        changes_in_release++;
      if (mode_after == MODE_ON)
        changes_in_on++;
    end
  endfunction

  // Runs CHECK_LEAD before the next rising edge, when every event near
  // this edge is in the history.
  function automatic void evaluate(realtime edge_time);
    realtime window_start;
    realtime window_end;
    bit      known_before;
    mode_t   mode_before;
    bit      reset_seen;
    bit      uncertain;
    logic    sample;

    window_start = edge_time - SETUP;
    window_end   = edge_time + HOLD;
    known_before = (candidate_count == 1);
    mode_before  = mode_of(candidates[0]);
    reset_seen   = 0;

    sample    = value_at(EN_EVENTS, window_start);
    uncertain = changed_within(EN_EVENTS, window_start, window_end) ||
                (sample !== 1'b0 && sample !== 1'b1);
    if (uncertain)
      uncertain_edges++;

    if (low_within(RESET_EVENTS, edge_time - CHECK_LEAD, window_start)) begin
      reset_seen      = 1;
      candidates[0]   = RESET_STATE;
      candidate_count = 1;
    end

    if (low_within(RESET_EVENTS, window_end, $realtime)) begin
      reset_seen      = 1;
      candidates[0]   = RESET_STATE;
      candidate_count = 1;
    end else if (changed_within(RESET_EVENTS, window_start, window_end)) begin
      // release next to the edge: the flip-flops may miss this edge
      reset_seen    = 1;
      offered_count = 0;
      offer(RESET_STATE);
      offer_steps(RESET_STATE, uncertain, sample);
      adopt_offered();
    end else begin
      offered_count = 0;
      for (int index = 0; index < candidate_count; index++)
        offer_steps(candidates[index], uncertain, sample);
      adopt_offered();
    end

    compare(edge_time);
    tally(known_before, mode_before, reset_seen);
    phase_before = phase_at_edge;
  endfunction

  initial begin
    @(posedge clk);
    forever begin
      #(PERIOD - CHECK_LEAD);
      evaluate($realtime - PERIOD + CHECK_LEAD);
      @(posedge clk);
    end
  end

  // ---- stimulus ---------------------------------------------------------
  localparam int WAIT_VALUES = 5;

  function automatic int wait_value(int index);
    case (index)
      0:       return 0;
      1:       return 1;
      2:       return 23;
      3:       return 24;
      default: return 63;
    endcase
  endfunction

  initial begin
    $timeformat(-9, 2, " ns", 0);
    set_reset(1'b0);
    set_en(1'b0);
    cycles(3);
    @(negedge clk);
    set_reset(1'b1);
    cycles(4);

    // each WAIT to ON, then every PHASE word
    for (int index = 0; index < WAIT_VALUES; index++) begin
      set_wait(wait_value(index));
      phase_random = 1;
      after_edge(7.0);
      set_en(1'b1);
      cycles((wait_value(index) > 24 ? wait_value(index) : 24) + 12);
      phase_random = 0;
      for (int word = 0; word < 16; word++) begin
        @(negedge clk);
        phase = 4'(word);
        cycles(2);
      end
      for (int word = 15; word >= 0; word--) begin
        @(negedge clk);
        phase = 4'(word);
      end
      phase_random = 1;
      after_edge(4.0);
      set_en(1'b0);
      cycles(8);
    end

    // EN dropped at every cycle of a wake-up
    for (int index = 0; index < WAIT_VALUES; index++)
      for (int hold = 0; hold <= 36 + wait_value(index); hold += (index == 3 ? 1 : 3)) begin
        set_wait(wait_value(index));
        after_edge(5.0);
        set_en(1'b1);
        cycles(hold);
        after_edge(3.0 + draw(100) * 0.1);
        set_en(1'b0);
        cycles(6);
      end

    // EN pulses shorter than a period, from OFF
    set_wait(24);
    pulse(2.0, 15.0);
    pulse(1.2, 17.2);
    pulse(9.0, 0.1);
    pulse(5.0, 1.0);
    pulse(17.0, 1.4);
    pulse(12.0, 13.0);
    pulse(18.0, 3.5);
    pulse(18.4, 2.7);
    pulse(10.0, 19.9);
    pulse(19.0, 3.0);
    pulse(19.5, 1.0);
    pulse(19.5, 0.6);
    pulse(0.0, 10.0);
    pulse(15.0, 5.0);
    pulse(19.99, 0.02);
    pulse(18.6, 1.5);
    repeat (400) begin
      cycles(6);
      pulse(draw(2000) * 0.01, 0.01 + draw(1998) * 0.01);
    end
    cycles(6);

    // short EN drops in ON
    after_edge(5.0);
    set_en(1'b1);
    cycles(40);
    drop(2.0, 15.0);
    cycles(40);
    drop(12.0, 13.0);
    cycles(40);
    drop(19.5, 1.0);
    cycles(40);
    repeat (30) begin
      drop(draw(2000) * 0.01, 0.01 + draw(1998) * 0.01);
      cycles(40);
    end
    after_edge(5.0);
    set_en(1'b0);
    cycles(6);

    // reset asserted in every state, EN held or dropped across it
    for (int hold = 0; hold <= 42; hold++) begin
      set_wait(hold % 2 == 0 ? 24 : 0);
      after_edge(5.0);
      set_en(1'b1);
      cycles(hold);
      after_edge(0.5 + draw(1350) * 0.01);
      set_reset(1'b0);
      if (hold % 3 == 0)
        set_en(1'b0);
      cycles(1 + draw(3));
      @(negedge clk);
      #(draw(400) * 0.01);
      set_reset(1'b1);
      cycles(hold % 3 == 0 ? 4 : 40);
      set_en(1'b0);
      cycles(6);
    end

    // short reset pulses in ON and a release next to an edge
    after_edge(5.0);
    set_en(1'b1);
    cycles(40);
    after_edge(6.0);
    set_reset(1'b0);
    #2.0;
    set_reset(1'b1);
    cycles(40);
    after_edge(4.0);
    set_reset(1'b0);
    after_edge(19.5);
    set_reset(1'b1);
    cycles(40);
    after_edge(4.0);
    set_reset(1'b0);
    after_edge(0.0);
    set_reset(1'b1);
    cycles(40);
    after_edge(5.0);
    set_en(1'b0);
    cycles(6);

    // random EN, resets and PHASE with WAIT moved only while idle
    repeat (300) begin
      case (draw(8))
        0, 1, 2: begin
          after_edge(draw(2000) * 0.01);
          set_en(~en);
          cycles(draw(60));
        end
        3:
          pulse(draw(2000) * 0.01, 0.01 + draw(1998) * 0.01);
        4:
          drop(draw(2000) * 0.01, 0.01 + draw(1998) * 0.01);
        5: begin
          after_edge(0.5 + draw(1350) * 0.01);
          set_reset(1'b0);
          cycles(draw(3));
          @(negedge clk);
          #(draw(400) * 0.01);
          set_reset(1'b1);
        end
        default: begin
          after_edge(3.0);
          set_en(1'b0);
          cycles(4);
          set_wait(draw(64));
          cycles(draw(4));
        end
      endcase
    end
    cycles(4);

    finish_run();
  end

  // ---- summary ----------------------------------------------------------
  function automatic void missing(string item);
    failures++;
    $display("coverage: %s", item);
  endfunction

  task automatic finish_run();
    for (int index = 0; index < WAIT_VALUES; index++)
      if (wait_reached_on[wait_value(index)] == 0)
        missing($sformatf("ON never reached with WAIT at %0d", wait_value(index)));
    for (int mode = 0; mode < 4; mode++)
      if (reset_in_mode[mode] == 0)
        missing($sformatf("no reset in %s", mode_name(mode)));
    for (int mode = 1; mode < 4; mode++)
      if (dropped_in_mode[mode] == 0)
        missing($sformatf("EN never dropped in %s", mode_name(mode)));
    for (int word = 0; word < 16; word++) begin
      if (phase_in_on[word] == 0)
        missing($sformatf("PHASE word %0d never checked in ON", word));
      if (phase_in_release[word] == 0)
        missing($sformatf("PHASE word %0d never checked in RELEASE", word));
    end
    if (changes_in_release == 0) missing("no PHASE change in RELEASE");
    if (changes_in_on == 0)      missing("no PHASE change in ON");
    if (muted_checks == 0)       missing("no muted check");
    if (pulses_missed == 0)      missing("no pulse between edges");
    if (pulses_caught == 0)      missing("no pulse across an edge");
    if (pulses_window == 0)      missing("no pulse edge next to a clock edge");
    if (uncertain_edges == 0)    missing("no uncertain EN sample");
    if (checks == 0)             missing("no check made");

    if (overflows > 0) begin
      failures += overflows;
      $display("model: %0d candidate overflows", overflows);
    end
    if (stimulus_errors > 0) begin
      failures += stimulus_errors;
      $display("stimulus: %0d errors", stimulus_errors);
    end

    $display("pulses: %0d between edges, %0d across an edge, %0d next to an edge",
             pulses_missed, pulses_caught, pulses_window);
    $display("uncertain EN samples: %0d", uncertain_edges);
    $display("resets in OFF, WAKE, RELEASE, ON: %0d, %0d, %0d, %0d",
             reset_in_mode[MODE_OFF], reset_in_mode[MODE_WAKE],
             reset_in_mode[MODE_RELEASE], reset_in_mode[MODE_ON]);
    $display("EN drops in WAKE, RELEASE, ON: %0d, %0d, %0d",
             dropped_in_mode[MODE_WAKE], dropped_in_mode[MODE_RELEASE],
             dropped_in_mode[MODE_ON]);
    $display("PHASE changes in RELEASE, ON: %0d, %0d; muted checks: %0d",
             changes_in_release, changes_in_on, muted_checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // bound on simulated time
  initial begin
    #(2_000_000.0);
    $display("error: stimulus did not finish");
    $fatal(1);
  end

endmodule
