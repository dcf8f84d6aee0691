`timescale 1ns / 1ps

// The falling reset edge at time zero clears the logic before any output is
// read.
module bench_clock #(
    parameter real HALF_PERIOD = 10.0,
    parameter int  RESET_CYCLES = 4
) (
    output logic clk,
    output logic rst_n
);

  int reset_count = 0;

  initial begin
    clk = 1'b0;
    rst_n = 1'b1;
    #0 rst_n = 1'b0;
  end

  always #(HALF_PERIOD) clk = ~clk;

  always @(posedge clk) begin
    if (reset_count < RESET_CYCLES) reset_count <= reset_count + 1;
    else                            rst_n <= 1'b1;
  end

endmodule
