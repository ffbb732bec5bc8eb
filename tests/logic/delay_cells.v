// Behavioural models of the kit delay cells used by dsm_logic, for Icarus only.
// The kit's functional models of these cells have no delay; these give each cell the delay
// that it has on transistors at tt in the logic_gate bench (rise / fall, ns):
//   dlygate4sd3_1 0.39 / 0.41, dlygate4sd1_1 0.20 / 0.22 (logic_gate bench);
//   clkdlybuf4s50_1 0.38 / 0.31 (hand run of a six-cell chain at tt).
// With dsm_logic's chain (five dlygate4sd3_1, one dlygate4sd1_1) the window is 2.15 ns and the
// sampling edge (two dlygate4sd3_1 and the dlygate4sd1_1) 0.98 ns after the rising CLK edge.  Every other kit cell is the kit's own
// functional model (flops with a 0.3 ns clock-to-Q, gates without delay).
`timescale 1ns / 1ps
module sky130_fd_sc_hd__dlygate4sd3_1 (X, A);
  output X;
  input  A;
  assign #(0.39, 0.41) X = A;
endmodule

module sky130_fd_sc_hd__dlygate4sd1_1 (X, A);
  output X;
  input  A;
  assign #(0.20, 0.22) X = A;
endmodule

module sky130_fd_sc_hd__clkdlybuf4s50_1 (X, A);
  output X;
  input  A;
  assign #(0.38, 0.31) X = A;
endmodule
