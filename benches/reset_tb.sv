`timescale 1ns / 1ps

module reset_tb;

  localparam real TREF = 24.39;       // ns
  localparam real OCLK_AT = 12.2;
  localparam real OCLK_HIGH = 3.05;
  localparam real SETTLE = 0.01;      // read-back after an edge
  localparam int  LOW_CYCLES = 3;
  localparam int  AWAKE_CYCLES = 40;

  // CASES
  // Every copy of the output path starts with each register unknown, and ENABLE unknown too.
  //   held_low        ENABLE low for three cycles with OCLK running
  //   short_low       ENABLE low for 2 ns, with no OCLK edge
  //   inputs_unknown  as held_low, with the analog outputs unknown whenever ENABLE is not high
  localparam int HELD_LOW = 0, SHORT_LOW = 1, INPUTS_UNKNOWN = 2, CASES = 3;

  logic ref_clk = 1'b0, oclk = 1'b0;
  logic [CASES-1:0] enable = 'x;
  logic [CASES-1:0] counting = '0;    // ENABLE has been low
  logic [CASES-1:0][6:0] outputs;     // {VALID, DOUT}

  for (genvar i = 0; i < CASES; i++) begin : copy
    logic [15:0] therm_model, therm;
    logic [3:0]  d1_model, d1_select;
    logic        d2_model, d2, hold_model, hold;
    logic        cmp_l, cmp_m, cmp_h;
    logic        unknown_inputs;

    lasmir_model analog (
      .ref_clk, .enable(enable[i]), .therm(therm_model), .cmp_l, .cmp_m, .cmp_h,
      .d1_select(d1_model), .d2(d2_model), .hold(hold_model)
    );

    assign unknown_inputs = i == INPUTS_UNKNOWN && enable[i] !== 1'b1;
    assign therm     = unknown_inputs ? 'x : therm_model;
    assign d1_select = unknown_inputs ? 'x : d1_model;
    assign d2        = unknown_inputs ? 'x : d2_model;
    assign hold      = unknown_inputs ? 'x : hold_model;

    lasmir_out path (
      .clk(oclk), .enable(enable[i]), .hold, .therm, .d1_select, .d2,
      .dout(outputs[i][5:0]), .valid(outputs[i][6])
    );
  end

  // UNKNOWN OUTPUT BITS
  string  case_name [CASES];
  integer samples   [CASES];
  integer unknown   [CASES];
  integer all_samples = 0, all_unknown = 0, i;

  function automatic integer unknown_bits(input logic [6:0] bits);
    unknown_bits = 0;
    for (int b = 0; b < 7; b++) if (bits[b] !== 1'b0 && bits[b] !== 1'b1) unknown_bits++;
  endfunction

  always @(posedge oclk) begin
    #(SETTLE);
    for (int c = 0; c < CASES; c++) if (counting[c]) begin
      samples[c]++;
      unknown[c] += unknown_bits(outputs[c]);
      if (unknown_bits(outputs[c]) > 0)
        $display("note: %s, sample %0d after ENABLE fell: VALID, DOUT = %b", case_name[c], samples[c], outputs[c]);
    end
  end

  // The clear is asynchronous, so the outputs are also read just after ENABLE falls.
  task automatic enable_low(input int c);
    enable[c] = 1'b0;
    counting[c] = 1'b1;
    #(SETTLE);
    samples[c]++;
    unknown[c] += unknown_bits(outputs[c]);
  endtask

  // ONE REF CYCLE
  task automatic run_cycle;
    ref_clk = 1'b1;
    #(TREF / 2) ref_clk = 1'b0;
    #(OCLK_AT - TREF / 2) oclk = 1'b1;
    #(OCLK_HIGH) oclk = 1'b0;
    #(TREF - OCLK_AT - OCLK_HIGH);
  endtask

  // ENABLE
  // ENABLE falls before the first OCLK edge, so every register is still unknown when it is cleared.
  initial begin
    #1;
    enable_low(HELD_LOW);
    enable_low(INPUTS_UNKNOWN);
    enable_low(SHORT_LOW);
    #(2.0 - 3 * SETTLE) enable[SHORT_LOW] = 1'b1;
    #(LOW_CYCLES * TREF - 6.0);
    enable[HELD_LOW] = 1'b1;
    enable[INPUTS_UNKNOWN] = 1'b1;
  end

  initial begin
    case_name[HELD_LOW] = "held_low";
    case_name[SHORT_LOW] = "short_low";
    case_name[INPUTS_UNKNOWN] = "inputs_unknown";
    for (i = 0; i < CASES; i++) begin
      samples[i] = 0;
      unknown[i] = 0;
    end

    repeat (LOW_CYCLES + AWAKE_CYCLES) run_cycle();

    for (i = 0; i < CASES; i++)
      $display("case %s samples = %0d unknown = %0d", case_name[i], samples[i], unknown[i]);
    for (i = 0; i < CASES; i++) begin
      all_samples += samples[i];
      all_unknown += unknown[i];
    end
    $display("total samples = %0d unknown = %0d", all_samples, all_unknown);
    $finish;
  end

endmodule
