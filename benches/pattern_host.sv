`timescale 1ns / 1ps

// The outputs are split into ports of at most 32 bits, because the Icarus
// shim of d_cosim keeps one 32-bit word a port and hangs on a wider one.
// Icarus keeps the declared port order, and d_cosim lists each port from its
// top bit, so the deck names the nodes in that order.
module pattern_host #(
    parameter logic [3:0] TRIM = 4'd8,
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

  // Every word and the replica have even parity, so any two differ in at
  // least two bits and a key with one bit flipped matches no stored word.
  function automatic logic [15:0] word(input int address);
    case (address)
      0:  return 16'h52e6;
      1:  return 16'hf2a7;
      2:  return 16'h269e;
      3:  return 16'h6511;
      4:  return 16'h128b;
      5:  return 16'hd23f;
      6:  return 16'h892f;
      7:  return 16'h1818;
      8:  return 16'h0000;
      9:  return 16'h5d9d;
      10: return 16'h9533;
      11: return 16'he8e2;
      12: return 16'h81e7;
      13: return 16'h36f6;
      14: return 16'h0999;
      15: return 16'hffff;
      default: return 16'h3600;
    endcase
  endfunction

  localparam int WRITES = 17;
  localparam int SEARCHES = 42;
  localparam int STEPS = WRITES + SEARCHES;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  int   reset_count = 0;

  // the falling reset edge at time zero clears the controller before any output is read
  initial #0 rst_n = 1'b0;

  always #(HALF_PERIOD) clk = ~clk;

  always @(posedge clk) begin
    if (reset_count < RESET_CYCLES) reset_count <= reset_count + 1;
    else                            rst_n <= 1'b1;
  end

  logic        request, request_write, ready;
  logic [4:0]  request_address;
  logic [15:0] request_data, request_key;
  logic [16:0] result_match;

  initial trim = TRIM;

  pemtagcam_ctrl controller (.*);

  // trim register
  always @(posedge clk) if (!rst_n) trim <= TRIM;

  // The 16 words and the replica are written first. Each word is then
  // searched one bit off, in the bit position equal to its address, and at
  // once as a hit, so every full match follows a different key. Four keys of
  // odd parity miss every word, and each is followed by the word that differs
  // from it in 15 bits. The replica is searched last, as a hit and one bit off.
  function automatic logic [15:0] search_key(input int number);
    int index;
    if (number < 32) begin
      index = number / 2;
      return number % 2 == 0 ? word(index) ^ (16'd1 << index) : word(index);
    end
    if (number < 40) begin
      index = 2 + (number - 32) / 2;
      return number % 2 == 0 ? ~word(index) ^ 16'd1 : word(index);
    end
    return number == 40 ? word(16) : word(16) ^ 16'h0100;
  endfunction

  int step = 0;

  assign request         = rst_n && step < STEPS;
  assign request_write   = step < WRITES;
  assign request_address = step < WRITES ? 5'(step) : 5'd0;
  assign request_data    = step < WRITES ? word(step) : 16'd0;
  assign request_key     = step < WRITES ? 16'd0 : search_key(step - WRITES);

  always @(posedge clk) if (request && ready) step <= step + 1;

endmodule
