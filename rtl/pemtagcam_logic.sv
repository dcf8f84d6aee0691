`timescale 1ns / 1ps

module pemtagcam_logic (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        request,
    input  logic        request_write,
    input  logic [4:0]  request_address,
    input  logic [15:0] request_data,
    input  logic [15:0] request_key,
    output logic        ready,
    output logic        result_valid,
    output logic [15:0] result_match,
    output logic        result_hit,
    output logic [3:0]  result_index,

    input  logic        trim_start,
    input  logic        trim_load,
    input  logic [3:0]  trim_value,
    output logic        trim_busy,
    output logic        trim_done,
    output logic        trim_fail,
    output logic [3:0]  trim_code,
    output logic        trim_window_found,
    output logic [3:0]  trim_window_low,
    output logic [3:0]  trim_window_high,

    output logic [16:0] wl,
    output logic        wen,
    output logic [15:0] wdata,
    output logic [15:0] key,
    output logic        search,
    output logic [3:0]  trim,
    input  logic [16:0] match
);

  localparam logic [3:0] MID_SCALE = 4'd8;

  // controller port, shared by the user and the trim search
  logic        shared_request, shared_write, shared_ready;
  logic [4:0]  shared_address;
  logic [15:0] shared_data, shared_key;
  logic [16:0] shared_match;

  // trim search port
  logic        search_request, search_write;
  logic [4:0]  search_address;
  logic [15:0] search_data, search_key;
  logic        search_done;
  logic [3:0]  search_code;

  // The trim search owns the controller from its start pulse, so a user
  // request in the same cycle waits.
  logic trim_owns;
  assign trim_owns = trim_busy || trim_start;

  assign shared_request = trim_owns ? search_request : request;
  assign shared_write   = trim_owns ? search_write   : request_write;
  assign shared_address = trim_owns ? search_address : request_address;
  assign shared_data    = trim_owns ? search_data    : request_data;
  assign shared_key     = trim_owns ? search_key     : request_key;
  assign ready          = shared_ready && !trim_owns;

  pemtagcam_ctrl controller (
      .clk, .rst_n,
      .request(shared_request), .request_write(shared_write), .request_address(shared_address),
      .request_data(shared_data), .request_key(shared_key), .ready(shared_ready),
      .result_valid, .result_match(shared_match), .result_hit, .result_index,
      .wl, .wen, .wdata, .key, .search, .match
  );

  assign result_match = shared_match[15:0];

  pemtagcam_trim trim_search (
      .clk, .rst_n, .start(trim_start && !trim_busy), .busy(trim_busy), .done(search_done), .fail(trim_fail),
      .code(search_code), .window_found(trim_window_found), .window_low(trim_window_low),
      .window_high(trim_window_high),
      .request(search_request), .request_write(search_write), .request_address(search_address),
      .request_data(search_data), .request_key(search_key), .ready(shared_ready),
      .result_valid, .result_match(shared_match)
  );

  assign trim_done = search_done;

  // trim register, moved at a falling edge like the trim search's own code
  logic search_done_seen, search_pins;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_code        <= MID_SCALE;
      search_done_seen <= 1'b0;
      search_pins      <= 1'b0;
    end else begin
      search_done_seen <= search_done;
      search_pins      <= trim_busy;
      if (search_done && !search_done_seen)
        trim_code <= search_code;
      else if (trim_load && !trim_busy)
        trim_code <= trim_value;
    end
  end

  // The search steps the pins itself from the falling edge after it starts,
  // and keeps them until its code reaches the register at the falling edge
  // after done, so the pins move only at falling edges.
  assign trim = search_pins || (search_done && !search_done_seen) ? search_code : trim_code;

endmodule
