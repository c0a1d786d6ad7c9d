// dlyhf4_1 behavioural model
`timescale 1ns/1ps
`celldefine
module dlyhf4_1 (A, X);
  input A;
  output X;

  assign X = A;

  // cell_rise and cell_fall of the feedforward_domino_tt_1p20V_25C Liberty at the grid point nearest to 0.06 ns and 0.004 pF
  specify
    (A => X) = (0.640, 0.637);
  endspecify
endmodule
`endcelldefine
