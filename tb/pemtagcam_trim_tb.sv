`timescale 1ns / 1ps

// Replica word that passes a window of codes: a full match reads 1 up to
// full_limit and a single-bit miss reads 0 from miss_limit upwards. It also
// counts every breach of the macro's sequencing rules that it can see.
module trim_window_replica #(
    parameter real PERIOD = 20.0
) (
    input  logic        clk,
    input  logic [16:0] wl,
    input  logic        wen,
    input  logic [15:0] wdata,
    input  logic [15:0] key,
    input  logic        search,
    input  logic [3:0]  trim,
    input  int          miss_limit,
    input  int          full_limit,
    output logic [16:0] match
);

  logic [15:0] stored;
  logic        written = 1'b0;
  real         key_changed = -1.0e9;
  real         trim_changed = -1.0e9;
  int          violations = 0;
  int          searches = 0;
  int          wrong_order = 0;

  initial match = '0;

  always @(key) begin
    key_changed = $realtime;
    if (search) violations++;
  end

  // the code must move at a falling edge
  always @(trim) begin
    trim_changed = $realtime;
    if (clk !== 1'b0) violations++;
  end

  always @(posedge wl[16]) if (!wen) violations++;

  always @(negedge wl[16]) begin
    if (!wen) violations++;
    stored  = wdata;
    written = 1'b1;
  end

  always @(posedge search) begin
    if (wen || !written) violations++;
    if ($realtime - key_changed < 0.45 * PERIOD) violations++;
    if ($realtime - trim_changed < 8.0 * PERIOD) violations++;

    // the trim searches code 0 to 15 in order, full match first
    if (int'(trim) != searches / 2 || (key == stored) != (searches % 2 == 0)) wrong_order++;
    searches++;

    #1;
    if (key == stored) match = {int'(trim) <= full_limit, 16'd0};
    else               match = {int'(trim) < miss_limit, 16'd0};
  end

  task automatic clear();
    searches = 0;
    violations = 0;
    wrong_order = 0;
  endtask

endmodule


module pemtagcam_trim_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;

  always #10 clk = ~clk;

  logic        request, request_write, ready, result_valid, result_hit;
  logic [4:0]  request_address;
  logic [15:0] request_data, request_key;
  logic [16:0] result_match;
  logic [3:0]  result_index;
  logic [16:0] wl, match;
  logic        wen, search;
  logic [15:0] wdata, key;
  logic        busy, done, fail, window_found;
  logic [3:0]  code, window_low, window_high;
  int          miss_limit, full_limit;

  pemtagcam_ctrl controller (.*);

  pemtagcam_trim trim_search (.*);

  trim_window_replica replica (
      .clk, .wl, .wen, .wdata, .key, .search, .trim(code),
      .miss_limit, .full_limit, .match
  );

  int passed = 0;
  int failed = 0;

  task automatic run_case(
      input string name, input int miss_edge, input int full_edge,
      input logic expect_fail, input int expect_code,
      input logic expect_found, input int expect_low, input int expect_high
  );
    int cycles;
    logic good;

    miss_limit = miss_edge;
    full_limit = full_edge;
    replica.clear();

    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    @(negedge clk);
    cycles = 0;
    while (!done && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    @(negedge clk);

    good = done && fail == expect_fail && int'(code) == expect_code
        && window_found == expect_found && replica.violations == 0
        && replica.wrong_order == 0 && replica.searches == 32;
    if (expect_found)
      good = good && int'(window_low) == expect_low && int'(window_high) == expect_high;

    $display("%-14s %s  code %0d fail %0d window %0d to %0d found %0d, %0d searches, %0d violations",
             name, good ? "pass" : "FAIL", code, fail, window_low, window_high, window_found,
             replica.searches, replica.violations + replica.wrong_order);
    if (good) passed++;
    else      failed++;
  endtask

  initial begin
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    @(negedge clk);
    if (code !== 4'd8) begin
      $display("reset code %0d, not 8", code);
      failed++;
    end

    run_case("normal",         4, 11, 1'b0,  8, 1'b1,  4, 11);
    run_case("single code",    9,  9, 1'b0,  9, 1'b1,  9,  9);
    run_case("no code",       10,  6, 1'b1,  8, 1'b0,  0,  0);
    run_case("every code",     0, 15, 1'b1,  8, 1'b1,  0, 15);
    run_case("touches 0",      0,  9, 1'b1,  8, 1'b1,  0,  9);
    run_case("reaches 15",     6, 15, 1'b0, 11, 1'b1,  6, 15);
    run_case("high window",   13, 14, 1'b0, 14, 1'b1, 13, 14);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "trim bench failed");
    $finish(0);
  end

endmodule
