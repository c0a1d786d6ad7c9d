// fk_or8_1 behavioural model
`timescale 1ns/1ps
`celldefine
module fk_or8_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, Z);
  input A0;
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input A6;
  input A7;
  input CLK;
  output Z;
  reg notifier;

  assign Z = CLK&(A0|A1|A2|A3|A4|A5|A6|A7);

  // cell_rise and cell_fall of the feedforward_domino_tt_1p20V_25C Liberty at the grid point nearest to 0.08 ns and 0.005 pF
  specify
    (CLK => Z) = (0.151, 0.209);
    // the data inputs reach Z only by rising, so both edges take the rise delay
    (A0 => Z) = (0.144, 0.144);
    (A1 => Z) = (0.144, 0.144);
    (A2 => Z) = (0.143, 0.143);
    (A3 => Z) = (0.143, 0.143);
    (A4 => Z) = (0.143, 0.143);
    (A5 => Z) = (0.143, 0.143);
    (A6 => Z) = (0.144, 0.144);
    (A7 => Z) = (0.144, 0.144);

    // setup_rising, hold_falling, hold_rising and min_pulse_width entries nearest to 0.08 ns on every pin
    $setup (posedge A0, posedge CLK, 0.000, notifier);
    $setup (negedge A0, posedge CLK, 0.191, notifier);
    $hold (negedge CLK, A0, 0.000, notifier);
    $hold (posedge CLK, A0, 0.723, notifier);
    $setup (posedge A1, posedge CLK, 0.000, notifier);
    $setup (negedge A1, posedge CLK, 0.191, notifier);
    $hold (negedge CLK, A1, 0.000, notifier);
    $hold (posedge CLK, A1, 0.723, notifier);
    $setup (posedge A2, posedge CLK, 0.000, notifier);
    $setup (negedge A2, posedge CLK, 0.191, notifier);
    $hold (negedge CLK, A2, 0.000, notifier);
    $hold (posedge CLK, A2, 0.723, notifier);
    $setup (posedge A3, posedge CLK, 0.000, notifier);
    $setup (negedge A3, posedge CLK, 0.191, notifier);
    $hold (negedge CLK, A3, 0.000, notifier);
    $hold (posedge CLK, A3, 0.723, notifier);
    $setup (posedge A4, posedge CLK, 0.000, notifier);
    $setup (negedge A4, posedge CLK, 0.191, notifier);
    $hold (negedge CLK, A4, 0.000, notifier);
    $hold (posedge CLK, A4, 0.723, notifier);
    $setup (posedge A5, posedge CLK, 0.000, notifier);
    $setup (negedge A5, posedge CLK, 0.191, notifier);
    $hold (negedge CLK, A5, 0.000, notifier);
    $hold (posedge CLK, A5, 0.723, notifier);
    $setup (posedge A6, posedge CLK, 0.000, notifier);
    $setup (negedge A6, posedge CLK, 0.191, notifier);
    $hold (negedge CLK, A6, 0.000, notifier);
    $hold (posedge CLK, A6, 0.723, notifier);
    $setup (posedge A7, posedge CLK, 0.000, notifier);
    $setup (negedge A7, posedge CLK, 0.191, notifier);
    $hold (negedge CLK, A7, 0.000, notifier);
    $hold (posedge CLK, A7, 0.723, notifier);
    $width (posedge CLK, 0.723, 0, notifier);
    $width (negedge CLK, 0.231, 0, notifier);
  endspecify
endmodule
`endcelldefine
