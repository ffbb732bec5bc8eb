// Behavioural models of the kit delay cells used by dsm_logic, for Icarus only.
// The kit's functional models of these cells have no delay; these give each cell its tt
// Liberty delay at light load (rise / fall, ns), so that the RTL simulation has a window:
//   dlygate4sd3_1 0.56 / 0.59, dlygate4sd1_1 0.22 / 0.26.
// With three dlygate4sd3_1 and one dlygate4sd1_1 the window is 1.9 ns and the sampling edge
// (two dlygate4sd3_1) 1.12 ns after the rising CLK edge.  Every other kit cell is the kit's own
// functional model (flops with a 0.3 ns clock-to-Q, gates without delay).
`timescale 1ns / 1ps
module sky130_fd_sc_hd__dlygate4sd3_1 (X, A);
  output X;
  input  A;
  assign #(0.56, 0.59) X = A;
endmodule

module sky130_fd_sc_hd__dlygate4sd1_1 (X, A);
  output X;
  input  A;
  assign #(0.22, 0.26) X = A;
endmodule
