// Vector wrapper of the output path for ngspice's d_cosim, which wants one input and one output vector.
`timescale 1ns / 1ps

module lasmir_out_cosim (
  input  logic [23:0] pins_in,  // {clk, enable, hold, d2, d1_select[3:0], therm[16:1]}
  output logic [6:0]  pins_out  // {valid, dout[5:0]}
);

  lasmir_out path (
    .clk       (pins_in[23]),
    .enable    (pins_in[22]),
    .hold      (pins_in[21]),
    .d2        (pins_in[20]),
    .d1_select (pins_in[19:16]),
    .therm     (pins_in[15:0]),
    .dout   (pins_out[5:0]),
    .valid  (pins_out[6])
  );

endmodule
