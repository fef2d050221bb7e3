// One-vector wrapper of gavit_sar for ngspice's d_cosim, for simulation only.
`timescale 1ns / 1ps
// vlnggen reorders a module's ports, so the wrapper has one input and one output vector, whose bit
// order spice/gavit_logic.spice follows.
module gavit_sar_cosim (
    input  logic [3:0]  in_vec,   // {rst_n, clks, dec, ready}
    output logic [29:0] out_vec   // {done, dout[9:0], eoc, dn[8:0], up[8:0]}
);
  gavit_sar u_sar (
      .ready(in_vec[0]),
      .dec  (in_vec[1]),
      .clks (in_vec[2]),
      .rst_n(in_vec[3]),
      .up   (out_vec[8:0]),
      .dn   (out_vec[17:9]),
      .eoc  (out_vec[18]),
      .dout (out_vec[28:19]),
      .done (out_vec[29])
  );
endmodule
