`timescale 1ns / 1ps

// Ports as in the pattern host, so the power deck wires d_cosim the same way.
module power_host #(
    parameter logic [3:0]  TRIM = 4'd10,
    parameter real         HALF_PERIOD = 10.0,
    parameter int          RESET_CYCLES = 4,
    parameter int          SEARCHES = 24,
    parameter logic [15:0] SEED = 16'hace1
) (
    input  wire  [16:0] match,
    output logic [16:0] wl,
    output logic        wen,
    output logic [15:0] wdata,
    output logic [15:0] key,
    output logic        search,
    output logic [3:0]  trim,
    output logic        result_valid,
    output logic        result_hit,
    output logic [3:0]  result_index
);

  localparam int WRITES = 17;
  localparam int STEPS = WRITES + SEARCHES;

  logic clk, rst_n;

  bench_clock #(.HALF_PERIOD(HALF_PERIOD), .RESET_CYCLES(RESET_CYCLES)) clock (.*);

  logic        request, request_write, ready;
  logic [4:0]  request_address;
  logic [15:0] request_data, request_key;
  logic [16:0] result_match;

  initial trim = TRIM;

  pemtagcam_ctrl controller (.*);

  // seeded random words and keys, a maximal 16-bit Galois LFSR
  logic [15:0] random = SEED;
  int          step = 0;

  assign request         = rst_n && step < STEPS;
  assign request_write   = step < WRITES;
  assign request_address = 5'(step);
  assign request_data    = random;
  assign request_key     = random;

  always @(posedge clk)
    if (request && ready) begin
      step   <= step + 1;
      random <= {1'b0, random[15:1]} ^ (random[0] ? 16'hb400 : 16'h0000);
    end

endmodule
