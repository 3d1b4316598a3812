// Encoder wrapper for d_cosim

module encoder_cosim (
  input  logic [20:0] din,
  output logic [7:0]  dout
);

  // Pack the ports into one vector each
  // vlnggen reorders separate ports, so d_cosim reaches the encoder through one input and one output vector.
  encoder core (
    .clk    (din[20]),
    .rst_n  (din[19]),
    .coarse (din[18:16]),
    .fine   (din[15:0]),
    .code   (dout[5:0]),
    .ovf    (dout[6]),
    .unf    (dout[7])
  );

endmodule
