`timescale 1ns / 1ps

// The clock module resets at time zero, so this bench keeps its own clock and
// reset to leave a few cycles of power-up with every register unknown.
module pemtagcam_logic_reset_tb;

  localparam real HALF_PERIOD = 10.0;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam int  PORTS = 18;

  logic clk = 1'b0;
  logic rst_n = 1'b1;

  always #(HALF_PERIOD) clk = ~clk;

  // inputs unknown at power-up
  logic        request = 1'bx;
  logic        request_write = 1'bx;
  logic [4:0]  request_address = 'x;
  logic [15:0] request_data = 'x;
  logic [15:0] request_key = 'x;
  logic        trim_start = 1'bx;
  logic        trim_load = 1'bx;
  logic [3:0]  trim_value = 'x;

  logic        ready, result_valid, result_hit;
  logic [15:0] result_match;
  logic [3:0]  result_index;
  logic        trim_busy, trim_done, trim_fail, trim_window_found;
  logic [3:0]  trim_code, trim_window_low, trim_window_high;
  logic [16:0] wl, match;
  logic        wen, search;
  logic [15:0] wdata, key;
  logic [3:0]  trim;

  pemtagcam_logic logic_top (.*);

  pemtagcam_model model (.wl, .wen, .wdata, .key, .search, .trim, .match);

  // every output of the logic
  string       names [PORTS] = '{"ready", "result_valid", "result_match", "result_hit", "result_index", "trim_busy",
                                 "trim_done", "trim_fail", "trim_code", "trim_window_found", "trim_window_low",
                                 "trim_window_high", "wl", "wen", "wdata", "key", "search", "trim"};
  int          widths [PORTS] = '{1, 1, 16, 1, 4, 1, 1, 1, 4, 1, 4, 4, 17, 1, 16, 16, 1, 4};
  logic [16:0] values [PORTS];
  logic [16:0] ever_unknown [PORTS];

  always_comb begin
    values[0]  = 17'(ready);
    values[1]  = 17'(result_valid);
    values[2]  = 17'(result_match);
    values[3]  = 17'(result_hit);
    values[4]  = 17'(result_index);
    values[5]  = 17'(trim_busy);
    values[6]  = 17'(trim_done);
    values[7]  = 17'(trim_fail);
    values[8]  = 17'(trim_code);
    values[9]  = 17'(trim_window_found);
    values[10] = 17'(trim_window_low);
    values[11] = 17'(trim_window_high);
    values[12] = wl;
    values[13] = 17'(wen);
    values[14] = 17'(wdata);
    values[15] = 17'(key);
    values[16] = 17'(search);
    values[17] = 17'(trim);
  end

  // Icarus reads $isunknown of a bit of an array word with variable indices as 1
  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  function automatic int unknown_now();
    int count = 0;
    for (int port = 0; port < PORTS; port++)
      for (int bit_index = 0; bit_index < widths[port]; bit_index++)
        if (unknown(values[port][bit_index])) count++;
    return count;
  endfunction

  // Output bits ever X or Z from the release of reset to the end, sampled
  // every nanosecond, each bit counted once.
  bit released = 1'b0;

  initial for (int port = 0; port < PORTS; port++) ever_unknown[port] = '0;

  always #1 if (released)
    for (int port = 0; port < PORTS; port++)
      for (int bit_index = 0; bit_index < widths[port]; bit_index++)
        if (unknown(values[port][bit_index])) ever_unknown[port][bit_index] = 1'b1;

  task automatic drive_idle();
    request         = 1'b0;
    request_write   = 1'b0;
    request_address = '0;
    request_data    = '0;
    request_key     = '0;
    trim_start      = 1'b0;
    trim_load       = 1'b0;
    trim_value      = '0;
  endtask

  task automatic request_once(input bit write, input logic [15:0] value);
    @(negedge clk);
    request       = 1'b1;
    request_write = write;
    request_data  = value;
    request_key   = value;
    @(negedge clk);
    request       = 1'b0;
    request_write = 1'b0;
  endtask

  int unknown_bits = 0;

  initial begin

    // power-up, reset high and every register unknown
    repeat (3) @(posedge clk);
    #(HALF_PERIOD / 2.0);
    $display("unknown_before_reset = %0d", unknown_now());

    rst_n = 1'b0;
    drive_idle();
    repeat (3) @(posedge clk);
    #(HALF_PERIOD / 2.0);
    rst_n = 1'b1;
    released = 1'b1;

    // idle cycles, then a write of word 0, its search and a loaded code
    repeat (4) @(posedge clk);
    request_once(1'b1, 16'ha5c3);
    repeat (2) @(posedge clk);
    request_once(1'b0, 16'ha5c3);
    repeat (3) @(posedge clk);
    #1;
    trim_load  = 1'b1;
    trim_value = 4'd10;
    @(negedge clk);
    #1;
    trim_load = 1'b0;
    repeat (4) @(posedge clk);

    for (int port = 0; port < PORTS; port++)
      for (int bit_index = 0; bit_index < widths[port]; bit_index++)
        if (ever_unknown[port][bit_index]) begin
          $display("%s[%0d] unknown after reset", names[port], bit_index);
          unknown_bits++;
        end
    $display("unknown_outputs = %0d", unknown_bits);
    $finish(0);
  end

endmodule
