`timescale 1ns / 1ps

// Icarus keeps the declared port order, and d_cosim lists each port from its
// top bit, so the deck names the nodes in that order.
module trim_host #(
    parameter real HALF_PERIOD = 10.0,
    parameter int  RESET_CYCLES = 4
) (
    input  wire         match,
    output logic        wl,
    output logic        wen,
    output logic [15:0] wdata,
    output logic [15:0] key,
    output logic        search,
    output logic [3:0]  trim,
    output logic        done,
    output logic        fail,
    output logic        window_found,
    output logic [3:0]  window_low,
    output logic [3:0]  window_high
);

  logic clk, rst_n;
  logic start = 1'b0;

  bench_clock #(.HALF_PERIOD(HALF_PERIOD), .RESET_CYCLES(RESET_CYCLES)) clock (.*);

  // one start pulse after reset
  logic started = 1'b0;
  always @(posedge clk) begin
    start <= rst_n && !started;
    if (rst_n) started <= 1'b1;
  end

  logic        request, request_write, ready, result_valid, result_hit, busy;
  logic [4:0]  request_address;
  logic [15:0] request_data, request_key;
  logic [16:0] result_match;
  logic [3:0]  result_index;
  logic [16:0] word_lines;

  pemtagcam_ctrl controller (
      .clk, .rst_n, .request, .request_write, .request_address, .request_data, .request_key, .ready,
      .result_valid, .result_match, .result_hit, .result_index, .wl(word_lines), .wen, .wdata, .key, .search,
      .match({match, 16'd0})
  );

  pemtagcam_trim trim_search (
      .clk, .rst_n, .start, .busy, .done, .fail, .code(trim), .window_found, .window_low, .window_high,
      .request, .request_write, .request_address, .request_data, .request_key, .ready, .result_valid,
      .result_match
  );

  // the trim writes and searches the replica alone
  assign wl = word_lines[16];

endmodule
