// Feedforward domino test block

module feedforward_block (
  input  wire        clk,
  input  wire [12:0] data_in,
  output reg  [6:0]  data_out
);

  reg  [3:0] launch;
  reg        hold_launch;
  reg  [3:0] second_stage;
  reg        capture;
  reg  [7:0] or_inputs;
  reg        or_capture;
  reg        keeper_capture;
  wire       clk_late;
  wire       launch_delayed;
  wire       or_out;
  wire       keeper_out;
  wire       or_late;
  wire       keeper_late;

  // Register the launch words
  always @(posedge clk) begin
    launch      <= data_in[3:0];
    hold_launch <= data_in[4];
  end

  // Delay the clock for the second stage
  npg_dly_1 clock_delay (
    .A(clk),
    .X(clk_late)
  );

  // Register the second stage on the delayed clock
  always @(posedge clk_late)
    second_stage <= launch ^ {launch[2:0], launch[3]};

  // Delay the short path into the late-clocked register to fix its hold
  dlyhf4_1 hold_delay (
    .A(hold_launch),
    .X(launch_delayed)
  );

  always @(posedge clk_late)
    capture <= launch_delayed;

  // Launch the domino inputs on the rising edge, against the input contract
  always @(posedge clk)
    or_inputs <= data_in[12:5];

  npg_or8_1 domino_or (
    .A0(or_inputs[0]),
    .A1(or_inputs[1]),
    .A2(or_inputs[2]),
    .A3(or_inputs[3]),
    .A4(or_inputs[4]),
    .A5(or_inputs[5]),
    .A6(or_inputs[6]),
    .A7(or_inputs[7]),
    .CLK(clk),
    .Z(or_out)
  );

  // Evaluate the same word in the feedback-keeper gate
  fk_or8_1 keeper_or (
    .A0(or_inputs[0]),
    .A1(or_inputs[1]),
    .A2(or_inputs[2]),
    .A3(or_inputs[3]),
    .A4(or_inputs[4]),
    .A5(or_inputs[5]),
    .A6(or_inputs[6]),
    .A7(or_inputs[7]),
    .CLK(clk),
    .Z(keeper_out)
  );

  // Delay each output into its capture register. The falling edge that captures Z also starts
  // the precharge that takes Z low, and the tools treat Z as part of the clock and add no hold
  // buffer of their own.
  dlyhf4_1 or_delay (
    .A(or_out),
    .X(or_late)
  );

  dlyhf4_1 keeper_delay (
    .A(keeper_out),
    .X(keeper_late)
  );

  // Capture the evaluated words before precharge
  always @(negedge clk) begin
    or_capture     <= or_late;
    keeper_capture <= keeper_late;
  end

  // Register the outputs
  always @(posedge clk)
    data_out <= {keeper_capture, or_capture, capture, second_stage};

endmodule
