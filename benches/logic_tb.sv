`timescale 1ns / 1ps

module logic_tb;

  localparam real TREF = 24.39;       // ns
  localparam real OCLK_AT = 12.2;
  localparam real OCLK_HIGH = 3.05;
  localparam real SETTLE = 0.1;       // read-back after an edge
  localparam real ENABLE_AT = 2.0;    // ENABLE changes this long after OCLK falls

  // OUTPUT PATH TIMING
  // A conversion's D2 is comparator 2's decision at the end of its own cycle. The decision that
  // carries the conversion's stage 1 error is the next one, captured two OCLK edges after the
  // coarse code, and the recombined code leaves on DOUT at the third edge.
  localparam int LATENCY = 3;         // OCLK edges from a coarse code to its DOUT
  localparam int WEIGHT = 4;          // D2's weight in the recombination
  localparam int REFILL = 8;          // captures with HOLD low before VALID's capture
  localparam int MAX_CYCLES = 8192;
  localparam int MISSES_SHOWN = 20;

  // CASES
  localparam int WAKE = 0;
  localparam int LINE_STEPS = 1;
  localparam int RANDOM_INTERVALS = 2;
  localparam int RAMP = 3;
  localparam int SINE = 4;
  localparam int BUBBLE = 5;          // eight cases, one for each L, M, H pattern
  localparam int VALID_TIMING = 13;
  localparam int ENABLE_LOW = 14;
  localparam int CODE_RANGE = 15;
  localparam int CASES = 16;

  localparam int NONE = 0, DROP = 1, RAISE = 2;

  logic        ref_clk = 1'b0, oclk = 1'b0, enable = 1'b1;
  logic [15:0] therm;
  logic        cmp_l, cmp_m, cmp_h, d2, hold;
  logic [3:0]  d1_select;
  logic [5:0]  dout;
  logic        valid;

  lasmir_model analog (.*);

  lasmir_out path (
    .clk(oclk), .enable, .hold, .therm, .d1_select, .d2, .dout, .valid
  );

  // CONVERSION RECORD
  integer cycle = 0;
  bit     converted [MAX_CYCLES];
  integer coarse    [MAX_CYCLES];
  integer d1_removed[MAX_CYCLES];
  integer d2_of     [MAX_CYCLES];
  bit     held      [MAX_CYCLES];
  integer case_of   [MAX_CYCLES];
  integer forced_of [MAX_CYCLES];     // forced L, M, H pattern, or -1

  // TALLIES
  string  case_name [CASES];
  integer checks    [CASES];
  integer failures  [CASES];
  integer misses_shown = 0;
  integer now_case = WAKE;
  integer low_captures = 0, captures_awake = 0, wake = 0;
  integer lowest = 1000, highest = -1000;
  integer seed = 11;
  integer all_checks = 0, all_failures = 0;

  task automatic tally(input integer which, input bit passed, input string what);
    checks[which]++;
    if (!passed) begin
      failures[which]++;
      if (misses_shown < MISSES_SHOWN) begin
        $display("miss: %s, cycle %0d: %s", case_name[which], cycle, what);
        misses_shown++;
      end
    end
  endtask

  // REFERENCE RECOMBINATION
  // Y = coarse + D1 - 4 (D2 - D2'), with D2 the decision that carries this conversion's error.
  function automatic integer reference(input integer n);
    reference = coarse[n] + d1_removed[n] - WEIGHT * (d2_of[n+1] - d2_of[n]);
  endfunction

  // D1 from L, M and H: M first, and a bubble reads as the outer comparator on M's side.
  function automatic integer decoded(input integer pattern);
    logic l, m, h;
    {l, m, h} = pattern[2:0];
    if (m) decoded = h ? 2 : 1;
    else   decoded = l ? 0 : -1;
  endfunction

  // CHECKS AT EACH EDGE
  task automatic check_cleared(input string where);
    tally(ENABLE_LOW, dout === 6'd0 && valid === 1'b0,
          $sformatf("%s with ENABLE low: DOUT %b, VALID %b", where, dout, valid));
  endtask

  task automatic record_conversion;
    cycle++;
    if (cycle >= MAX_CYCLES - 1) $fatal(1, "the stimulus runs past the conversion record");
    converted[cycle]  = enable;
    coarse[cycle]     = $countones(therm);
    d1_removed[cycle] = analog.conversion.d1;
    d2_of[cycle]      = analog.d2_decided;
    held[cycle]       = hold;
    case_of[cycle]    = now_case;
  endtask

  task automatic check_capture;
    integer n, expected, code, added;
    bit expect_valid;

    if (!enable) begin
      low_captures = 0;
      captures_awake = 0;
      check_cleared("OCLK");
      return;
    end

    // VALID
    // VALID rises at the capture that follows REFILL captures with HOLD low.
    captures_awake++;
    low_captures = held[cycle] ? 0 : low_captures + 1;
    expect_valid = low_captures > REFILL;
    tally(VALID_TIMING, valid === expect_valid,
          $sformatf("VALID %b after %0d captures with HOLD low", valid, low_captures));
    if (expect_valid && low_captures == REFILL + 1)
      $display("note: wake %0d, VALID at capture %0d after ENABLE", wake, captures_awake);
    if (valid !== 1'b1 || !expect_valid) return;

    // DOUT AGAINST THE REFERENCE
    n = cycle - LATENCY;
    if (!converted[n] || !converted[n+1]) begin
      tally(VALID_TIMING, 1'b0, "VALID high over a conversion made with ENABLE low");
      return;
    end
    expected = reference(n);
    code = $signed(dout);
    tally(case_of[n], code == expected,
          $sformatf("DOUT %0d, reference %0d (coarse %0d, D1 %0d, D2 %0d then %0d)",
                    code, expected, coarse[n], d1_removed[n], d2_of[n], d2_of[n+1]));
    tally(CODE_RANGE, expected >= -32 && expected <= 31,
          $sformatf("reference code %0d outside DOUT's range", expected));
    if (expected < lowest) lowest = expected;
    if (expected > highest) highest = expected;

    // FORCED COMPARATORS
    // The D1 added back is what DOUT holds beyond the coarse code and the D2 term.
    if (forced_of[n] >= 0) begin
      added = code - coarse[n] + WEIGHT * (d2_of[n+1] - d2_of[n]);
      tally(case_of[n], d1_removed[n] == decoded(forced_of[n]),
            $sformatf("L M H %03b: the model removed D1 = %0d", forced_of[n][2:0], d1_removed[n]));
      tally(case_of[n], added == d1_removed[n],
            $sformatf("L M H %03b: D1 %0d added back, %0d removed", forced_of[n][2:0], added, d1_removed[n]));
    end
  endtask

  // ONE REF CYCLE
  // The comparators are forced across the REF edge only, where the model decides them.
  task automatic run_cycle(input real interval, input integer pattern = -1, input integer action = NONE);
    analog.interval = interval;
    if (pattern >= 0) begin
      if (pattern[2]) force analog.cmp_l = 1'b1; else force analog.cmp_l = 1'b0;
      if (pattern[1]) force analog.cmp_m = 1'b1; else force analog.cmp_m = 1'b0;
      if (pattern[0]) force analog.cmp_h = 1'b1; else force analog.cmp_h = 1'b0;
    end

    ref_clk = 1'b1;
    #(SETTLE);
    record_conversion();
    forced_of[cycle] = pattern;
    if (pattern >= 0) begin
      release analog.cmp_l;
      release analog.cmp_m;
      release analog.cmp_h;
    end
    if (!enable) check_cleared("REF");

    #(TREF / 2 - SETTLE) ref_clk = 1'b0;
    #(OCLK_AT - TREF / 2) oclk = 1'b1;
    #(SETTLE) check_capture();
    #(OCLK_HIGH - SETTLE) oclk = 1'b0;

    #(ENABLE_AT);
    if (action == DROP) begin
      enable = 1'b0;
      #(SETTLE) check_cleared("ENABLE's fall");
    end else if (action == RAISE) begin
      enable = 1'b1;
      wake++;
      #(SETTLE);
    end else begin
      #(SETTLE);
    end
    #(TREF - OCLK_AT - OCLK_HIGH - ENABLE_AT - SETTLE);
  endtask

  task automatic power_down(input integer low_cycles);
    now_case = ENABLE_LOW;
    run_cycle(8.0, -1, DROP);
    repeat (low_cycles - 1) run_cycle(8.0);
    now_case = WAKE;
    run_cycle(8.0, -1, RAISE);
  endtask

  // STIMULUS
  real    interval;
  integer i, tap, pattern;
  real    steps [6] = '{-0.001, 0.0, 0.001, 0.25, 0.5, 0.75};
  real    bubble_intervals [3] = '{1.3, 8.5, 14.6};

  initial begin
    case_name[WAKE] = "wake";
    case_name[LINE_STEPS] = "line_steps";
    case_name[RANDOM_INTERVALS] = "random_intervals";
    case_name[RAMP] = "ramp";
    case_name[SINE] = "sine";
    for (i = 0; i < 8; i++) case_name[BUBBLE + i] = $sformatf("bubble_lmh_%03b", i[2:0]);
    case_name[VALID_TIMING] = "valid_timing";
    case_name[ENABLE_LOW] = "enable_low";
    case_name[CODE_RANGE] = "code_range";
    for (i = 0; i < CASES; i++) begin
      checks[i] = 0;
      failures[i] = 0;
    end
    forced_of[0] = -1;

    // Some pump and sampling noise, so that the decisions dither; the model's draws are seeded.
    analog.seed = 3;
    analog.noise1_mv = 0.5;
    analog.ktc_mv = 0.3;
    analog.noise2_mv = 0.3;

    // POWER-UP
    #1 enable = 1'b0;
    #(SETTLE) check_cleared("ENABLE's first fall");
    #(TREF - 1 - SETTLE);
    now_case = ENABLE_LOW;
    repeat (2) run_cycle(8.0);
    now_case = WAKE;
    run_cycle(8.0, -1, RAISE);
    repeat (30) run_cycle(8.48);

    // INTERVALS ACROSS THE LINE
    // Quarter taps and both sides of every tap boundary, from 0 to 16 tap delays.
    now_case = LINE_STEPS;
    for (tap = 0; tap <= 16; tap++)
      foreach (steps[i]) begin
        interval = tap + steps[i];
        if (interval >= 0.0 && interval <= 16.0) repeat (6) run_cycle(interval);
      end

    now_case = RANDOM_INTERVALS;
    repeat (400) run_cycle($itor($dist_uniform(seed, 0, 16000)) / 1000.0);

    now_case = RAMP;
    for (i = 0; i <= 1600; i++) run_cycle(16.0 * i / 1600.0);

    now_case = SINE;
    for (i = 0; i < 1000; i++) run_cycle(8.0 + 7.9 * $sin(2.0 * 3.141592653589793 * i / 333.3));

    // POWER-DOWN IN MID-RUN
    power_down(4);
    repeat (30) run_cycle(4.2);

    // D1 BUBBLES
    // Each L, M, H pattern is forced for one conversion at three intervals, between free cycles.
    for (pattern = 0; pattern < 8; pattern++) begin
      now_case = BUBBLE + pattern;
      foreach (bubble_intervals[i]) begin
        repeat (4) run_cycle(bubble_intervals[i]);
        run_cycle(bubble_intervals[i], pattern);
        repeat (4) run_cycle(bubble_intervals[i]);
      end
    end
    repeat (LATENCY) run_cycle(8.0);

    // REPORT
    $display("note: reference codes from %0d to %0d", lowest, highest);
    for (i = 0; i < CASES; i++)
      $display("case %s checks = %0d failures = %0d", case_name[i], checks[i], failures[i]);
    for (i = 0; i < CASES; i++) begin
      all_checks += checks[i];
      all_failures += failures[i];
    end
    $display("total checks = %0d failures = %0d", all_checks, all_failures);
    $finish;
  end

endmodule
