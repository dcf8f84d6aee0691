`timescale 1ns / 1ps

module trim_levels;

  localparam int LEVELS = 19;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;

  always #10 clk = ~clk;

  logic        ready, result_valid, result_hit;
  logic [15:0] result_match;
  logic [3:0]  result_index;
  logic [16:0] wl, match;
  logic        wen, search;
  logic [15:0] wdata, key;
  logic [3:0]  trim;
  logic        busy, done, fail, window_found;
  logic [3:0]  code, window_low, window_high;

  // the replica's levels and offset come from the sample, the rest of the model keeps its own
  pemtagcam_logic logic_top (
      .clk, .rst_n, .request(1'b0), .request_write(1'b0), .request_address(5'd0), .request_data(16'd0),
      .request_key(16'd0), .ready, .result_valid, .result_match, .result_hit, .result_index,
      .trim_start(start), .trim_load(1'b0), .trim_value(4'd0), .trim_busy(busy), .trim_done(done),
      .trim_fail(fail), .trim_code(code), .trim_window_found(window_found), .trim_window_low(window_low),
      .trim_window_high(window_high), .wl, .wen, .wdata, .key, .search, .trim, .match
  );

  pemtagcam_model model (.wl, .wen, .wdata, .key, .search, .trim, .match);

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
    // tap 15 is the supply itself
    model.supply_v = values[15];
    for (int tap = 0; tap < 16; tap++) model.tap_share[tap] = values[tap] / values[15];
    model.full_level_v[16] = values[16];
    model.miss_level_v[16] = values[17];
    model.offset_mv[16]    = 1000.0 * values[18];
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
