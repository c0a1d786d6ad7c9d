// Feedforward domino test block

module feedforward_block (
  input  wire       clk,
  input  wire [4:0] data_in,
  output reg  [4:0] data_out
);

  reg  [3:0] launch;
  reg        hold_launch;
  reg  [3:0] second_stage;
  reg        capture;
  wire       clk_late;
  wire       launch_delayed;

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
  npg_dly_1 hold_delay (
    .A(hold_launch),
    .X(launch_delayed)
  );

  always @(posedge clk_late)
    capture <= launch_delayed;

  // Register the outputs
  always @(posedge clk)
    data_out <= {capture, second_stage};

endmodule
