`timescale 1ns / 1ps

// The outputs are split into ports of at most 32 bits, because the Icarus
// shim of d_cosim keeps one 32-bit word a port and hangs on a wider one.
// Icarus keeps the declared port order, and d_cosim lists each port from its
// top bit, so the deck names the nodes in that order.
module pattern_host #(
    parameter logic [3:0] TRIM = 4'd10,
    parameter real        HALF_PERIOD = 10.0,
    parameter int         RESET_CYCLES = 4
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

  // Word k is word 0 with its k lowest bits inverted, so neighbouring words
  // differ in one bit. The hit of each word is then a single-bit miss for
  // its neighbours, in every bit position from 0 to 14 across the run.
  function automatic logic [15:0] word(input int address);
    if (address == 16) return 16'h3600;
    return 16'h52e6 ^ 16'((32'd1 << address) - 1);
  endfunction

  localparam int WRITES = 17;
  localparam int SEARCHES = 23;
  localparam int STEPS = WRITES + SEARCHES;

  logic clk, rst_n;

  bench_clock #(.HALF_PERIOD(HALF_PERIOD), .RESET_CYCLES(RESET_CYCLES)) clock (.*);

  logic        request, request_write, ready;
  logic [4:0]  request_address;
  logic [15:0] request_data, request_key;
  logic [16:0] result_match;

  initial trim = TRIM;

  pemtagcam_ctrl controller (.*);

  // trim register
  always @(posedge clk) if (!rst_n) trim <= TRIM;

  // The 16 words and the replica are written first. Each word is then
  // searched as a hit, each right after a different key, and word 15 one bit
  // off in bit 15. Four keys miss every word in two or more bits. The replica
  // is searched last, as a hit and one bit off.
  function automatic logic [15:0] search_key(input int number);
    case (number)
      16:      return word(15) ^ 16'h8000;
      17:      return word(0) ^ 16'hf000;
      18:      return word(3) ^ 16'h0f01;
      19:      return word(7) ^ 16'h80f0;
      20:      return word(12) ^ 16'h6003;
      21:      return word(16);
      22:      return word(16) ^ 16'h0100;
      default: return word(number);
    endcase
  endfunction

  int step = 0;

  assign request         = rst_n && step < STEPS;
  assign request_write   = step < WRITES;
  assign request_address = step < WRITES ? 5'(step) : 5'd0;
  assign request_data    = step < WRITES ? word(step) : 16'd0;
  assign request_key     = step < WRITES ? 16'd0 : search_key(step - WRITES);

  always @(posedge clk) if (request && ready) step <= step + 1;

endmodule
