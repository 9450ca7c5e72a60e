// Single-vector wrapper of alrmix_sar for d_cosim, whose Verilator build reorders ports.
module alrmix_sar_cosim (
    input  logic [2:0] in,   // {cmp, rst_n, clk}
    output logic [8:0] out   // {done, pre, cal, d[5:0]}
);

  // d_cosim lists each vector's bits from the MSB, so the instance reads
  //   [cmp rst_n clk] [done pre cal d5 d4 d3 d2 d1 d0]

  alrmix_sar search (
      .clk  (in[0]),
      .rst_n(in[1]),
      .cmp  (in[2]),
      .d    (out[5:0]),
      .cal  (out[6]),
      .pre  (out[7]),
      .done (out[8])
  );

endmodule
