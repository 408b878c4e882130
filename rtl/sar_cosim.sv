// din = {cmp, rst_n, clk}, dout = {done, cal, trim[6:0]}, msb first on the d_cosim instance
module sar_cosim (
  input  logic [2:0] din,
  output logic [8:0] dout
);

  sar core (
    .clk   (din[0]),
    .rst_n (din[1]),
    .cmp   (din[2]),
    .trim  (dout[6:0]),
    .cal   (dout[7]),
    .done  (dout[8])
  );

endmodule
