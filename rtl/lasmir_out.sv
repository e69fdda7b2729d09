// Lasmir output path: thermometer decode, MASH 1-1 recombination, pipeline alignment and VALID.
`timescale 1ns / 1ps

module lasmir_out #(
  parameter int LAG = 2,        // captures from a coarse code to the D2 that carries its stage 1 error
  parameter int STAGE2_WEIGHT = 4,
  parameter int REFILL = 8      // captures after HOLD falls until VALID
) (
  input  logic        clk,      // OCLK, one rising edge per conversion
  input  logic        enable,
  input  logic        hold,
  input  logic [15:0] therm,
  input  logic [3:0]  d1_select,  // one-hot B leg of the P2 pair: tap 7, 8, 9 or 10, so D1 = -1 to 2
  input  logic        d2,
  output logic [5:0]  dout,
  output logic        valid
);

  // THERMOMETER TO BINARY
  // A population count, so a bubble in the thermometer code costs at most its own weight.
  function automatic logic [4:0] ones(input logic [15:0] code);
    logic [4:0] count;
    count = '0;
    for (int i = 0; i < 16; i++) count += 5'(code[i]);
    return count;
  endfunction

  // CAPTURE
  logic [15:0] therm_q;
  logic [3:0]  d1_select_q;
  logic        d2_q, d2_last;

  always_ff @(posedge clk or negedge enable) begin
    if (!enable) begin
      therm_q     <= '0;
      d1_select_q <= 4'b0010;
      d2_q        <= 1'b0;
      d2_last     <= 1'b0;
    end else begin
      therm_q     <= therm;
      d1_select_q <= d1_select;
      d2_q        <= d2;
      d2_last     <= d2_q;
    end
  end

  // STAGE 1 DECISION
  // The same one-hot bits that chose the P2 pair's B leg, so D1 here is the charge that was removed.
  logic signed [5:0] d1_value;

  always_comb begin
    case (d1_select_q)
      4'b0001: d1_value = -6'sd1;
      4'b0100: d1_value = 6'sd1;
      4'b1000: d1_value = 6'sd2;
      default: d1_value = 6'sd0;
    endcase
  end

  // ALIGNMENT
  // Coarse code plus D1 waits LAG captures for the D2 decision that carries the same stage 1 error.
  logic [5:0] first_stage [LAG];
  logic [5:0] first_now;

  assign first_now = 6'({1'b0, ones(therm_q)}) + d1_value;

  always_ff @(posedge clk or negedge enable) begin
    if (!enable) begin
      for (int i = 0; i < LAG; i++) first_stage[i] <= '0;
    end else begin
      first_stage[0] <= first_now;
      for (int i = 1; i < LAG; i++) first_stage[i] <= first_stage[i-1];
    end
  end

  // RECOMBINATION
  logic signed [7:0] code;

  assign code = 8'($signed(first_stage[LAG-1]))
              - 8'(STAGE2_WEIGHT) * ($signed({7'b0, d2_q}) - $signed({7'b0, d2_last}));

  // OUTPUT AND VALID
  logic [$clog2(REFILL+1)-1:0] refill_count;

  always_ff @(posedge clk or negedge enable) begin
    if (!enable) begin
      dout         <= '0;
      valid        <= 1'b0;
      refill_count <= '0;
    end else begin
      dout <= code[5:0];
      if (hold) begin
        refill_count <= '0;
        valid        <= 1'b0;
      end else if (refill_count < REFILL) begin
        refill_count <= refill_count + 1'b1;
      end else begin
        valid <= 1'b1;
      end
    end
  end

endmodule
