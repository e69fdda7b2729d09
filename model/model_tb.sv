// Model bench: the analog model and the output path, driven by a DC interval and a sine.
`timescale 1ns / 1ps

module model_tb;

  localparam real TREF = 24.39;     // ns
  localparam real OCLK_AT = 12.2;   // output path clock after REF, ns
  localparam real PI = 3.141592653589793;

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

  // STIMULUS AND RECORD
  real    interval = 8.0, amplitude = 0.0, tone_hz = 41.0e3;
  integer cycles = 100, cycle, record;
  reg [8*256-1:0] record_name;

  // Each parameter of the model may be set as +NAME=VALUE.
  task automatic read_parameters;
    if ($value$plusargs("tap_ps=%f", analog.tap_ps)) ;
    if ($value$plusargs("tap_sigma=%f", analog.tap_sigma)) ;
    if ($value$plusargs("replica_error=%f", analog.replica_error)) ;
    if ($value$plusargs("aperture_ps=%f", analog.aperture_ps)) ;
    if ($value$plusargs("unit1_mv=%f", analog.unit1_mv)) ;
    if ($value$plusargs("gain_error=%f", analog.gain_error)) ;
    if ($value$plusargs("offset_c=%f", analog.offset_c)) ;
    if ($value$plusargs("vt_mv=%f", analog.vt_mv)) ;
    if ($value$plusargs("leak1=%f", analog.leak1)) ;
    if ($value$plusargs("range1_mv=%f", analog.range1_mv)) ;
    if ($value$plusargs("offset_l_mv=%f", analog.offset_l_mv)) ;
    if ($value$plusargs("offset_m_mv=%f", analog.offset_m_mv)) ;
    if ($value$plusargs("offset_h_mv=%f", analog.offset_h_mv)) ;
    if ($value$plusargs("noise1_mv=%f", analog.noise1_mv)) ;
    if ($value$plusargs("offset_follower_mv=%f", analog.offset_follower_mv)) ;
    if ($value$plusargs("ratio_cs_cf=%f", analog.ratio_cs_cf)) ;
    if ($value$plusargs("stage2_sign=%f", analog.stage2_sign)) ;
    if ($value$plusargs("unit2_mv=%f", analog.unit2_mv)) ;
    if ($value$plusargs("constant2_mv=%f", analog.constant2_mv)) ;
    if ($value$plusargs("leak2=%f", analog.leak2)) ;
    if ($value$plusargs("range2_mv=%f", analog.range2_mv)) ;
    if ($value$plusargs("offset_ota_mv=%f", analog.offset_ota_mv)) ;
    if ($value$plusargs("offset_cmp2_mv=%f", analog.offset_cmp2_mv)) ;
    if ($value$plusargs("ktc_mv=%f", analog.ktc_mv)) ;
    if ($value$plusargs("noise2_mv=%f", analog.noise2_mv)) ;
    if ($value$plusargs("seed=%d", analog.seed)) ;
    if ($value$plusargs("hold_cycles=%d", analog.hold_cycles)) ;
    if ($value$plusargs("interval=%f", interval)) ;
    if ($value$plusargs("amplitude=%f", amplitude)) ;
    if ($value$plusargs("tone_hz=%f", tone_hz)) ;
    if ($value$plusargs("cycles=%d", cycles)) ;
  endtask

  initial begin
    read_parameters();
    if (!$value$plusargs("record=%s", record_name)) record_name = "model_record.txt";
    record = $fopen(record_name, "w");
    if (record == 0) begin
      $display("model_tb: can't open the record");
      $fatal(1);
    end
    $fdisplay(record, "# cycle interval code valid coarse d1 d2 v1_mv v2_mv");

    // ENABLE falls once, so the output path starts cleared
    #1 enable = 1'b0;
    #(TREF / 2) enable = 1'b1;
    for (cycle = 0; cycle < cycles; cycle++) begin
      analog.interval = interval + amplitude * $sin(2.0 * PI * tone_hz * cycle * TREF * 1.0e-9);
      ref_clk = 1'b1;
      #(TREF / 2) ref_clk = 1'b0;
      #(OCLK_AT - TREF / 2) oclk = 1'b1;
      #(TREF / 4) oclk = 1'b0;
      $fdisplay(record, "%0d %.6f %0d %0d %0d %0d %0d %.4f %.4f", cycle, analog.interval,
                $signed(dout), valid, $countones(therm), analog.d1_removed, analog.d2_decided, analog.v1, analog.v2);
      #(TREF - OCLK_AT - TREF / 4);
    end
    $fclose(record);
    $finish;
  end

endmodule
