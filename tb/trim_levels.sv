`timescale 1ns / 1ps

// Replica word and latch from measured levels: the latch reads 1 when the
// match line lies above vref by more than the latch offset.
module trim_level_replica (
    input  logic [16:0] wl,
    input  logic        wen,
    input  logic [15:0] wdata,
    input  logic [15:0] key,
    input  logic        search,
    input  logic [3:0]  trim,
    output logic [16:0] match
);

  real         tap [16];
  real         full_level, miss_level, offset;
  logic [15:0] stored = '0;
  real         level;

  initial match = '0;

  always @(negedge wl[16]) if (wen) stored = wdata;

  always @(posedge search) begin
    level = key == stored ? full_level : miss_level;
    #1 match = {level > tap[trim] + offset, 16'd0};
  end

endmodule


module trim_levels;

  localparam int LEVELS = 19;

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

  pemtagcam_ctrl controller (.*);

  pemtagcam_trim trim_search (.*);

  trim_level_replica replica (.wl, .wen, .wdata, .key, .search, .trim(code), .match);

  function automatic string level_name(input int slot);
    if (slot < 16) return $sformatf("tap%0d", slot);
    return slot == 16 ? "full" : slot == 17 ? "miss" : "offset";
  endfunction

  function automatic int level_slot(input string name);
    for (int slot = 0; slot < LEVELS; slot++)
      if (name == level_name(slot)) return slot;
    return -1;
  endfunction

  task automatic read_levels(input string path);
    int          file, count, slot;
    string       line, name, extra;
    real         value;
    real         values [LEVELS];
    bit          seen [LEVELS];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line == "\n" || line == "") continue;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      slot = count == 2 ? level_slot(name) : -1;
      if (slot < 0) $fatal(1, "garbled line in %s: %s", path, line);
      if (seen[slot]) $fatal(1, "%s given twice in %s", name, path);
      if (value != value || value > 10.0 || value < -10.0)
        $fatal(1, "%s out of range in %s", name, path);
      seen[slot]   = 1'b1;
      values[slot] = value;
    end
    $fclose(file);

    for (int index = 0; index < LEVELS; index++)
      if (!seen[index]) $fatal(1, "%s missing from %s", level_name(index), path);
    for (int tap = 0; tap < 16; tap++) replica.tap[tap] = values[tap];
    replica.full_level = values[16];
    replica.miss_level = values[17];
    replica.offset     = values[18];
  endtask

  initial begin
    string path;
    int    cycles;

    if (!$value$plusargs("levels=%s", path)) $fatal(1, "no +levels=FILE given");
    read_levels(path);

    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    @(negedge clk);
    cycles = 0;
    while (!done && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    if (!done) $fatal(1, "trim search did not finish");
    @(negedge clk);

    $display("trim_code = %0d", code);
    $display("window_low = %0d", window_found ? int'(window_low) : -1);
    $display("window_high = %0d", window_found ? int'(window_high) : -1);
    $display("trim_fail = %0d", fail);
    $finish(0);
  end

endmodule
