`timescale 1ns / 1ps

module pemtagcam_logic_tb;

  localparam real HALF_PERIOD = 10.0;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam int  WORDS = 16;
  localparam int  REPLICA = 16;
  localparam int  MID_SCALE = 8;
  localparam int  HOLD_CYCLES = 16;
  localparam int  READY_CYCLES = 100;
  localparam int  LIST = 64;
  localparam int  TRIM_CYCLES = 1000;

  // codes at which the data words read a full match as 1 and a single-bit miss as 0
  localparam int  DATA_LOW = 7;
  localparam int  DATA_HIGH = 14;

  logic clk, power_on_n;
  logic reset_n = 1'b1;
  logic rst_n;

  bench_clock #(.HALF_PERIOD(HALF_PERIOD)) clock (.clk, .rst_n(power_on_n));

  // the bench's own reset lands between edges
  assign rst_n = power_on_n && reset_n;

  logic        request = 1'b0;
  logic        request_write = 1'b0;
  logic [4:0]  request_address = '0;
  logic [15:0] request_data = '0;
  logic [15:0] request_key = '0;
  logic        ready, result_valid, result_hit;
  logic [15:0] result_match;
  logic [3:0]  result_index;

  logic        trim_start = 1'b0;
  logic        trim_load = 1'b0;
  logic [3:0]  trim_value = '0;
  logic        trim_busy, trim_done, trim_fail, trim_window_found;
  logic [3:0]  trim_code, trim_window_low, trim_window_high;

  logic [16:0] wl, match;
  logic        wen, search;
  logic [15:0] wdata, key;
  logic [3:0]  trim;

  pemtagcam_logic logic_top (.*);

  pemtagcam_model model (.wl, .wen, .wdata, .key, .search, .trim, .match);

  int failures = 0;

  function automatic void fail(input string message);
    $display("%10.1f ns  FAIL  %s", $realtime, message);
    failures++;
  endfunction

  // scoreboard
  logic [15:0] stored [WORDS + 1];
  bit          known [WORDS + 1];
  int          code_expected = MID_SCALE;
  int          writes_expected = 0;
  int          searches_expected = 0;
  int          violations_seen = 0;

  function automatic int distance(input logic [15:0] first, input logic [15:0] second);
    int count = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (first[bit_index] !== second[bit_index]) count++;
    return count;
  endfunction

  // A data word reads a full match as 1 up to DATA_HIGH and a single-bit miss
  // as 1 below DATA_LOW. Two or more missing bits sit below tap 0.
  function automatic logic [15:0] expected_match(input logic [15:0] search_key, input int code);
    logic [15:0] answer = '0;
    int          missing;
    for (int word = 0; word < WORDS; word++) begin
      missing = distance(stored[word], search_key);
      answer[word] = missing == 0 ? (code <= DATA_HIGH) : missing == 1 ? (code < DATA_LOW) : 1'b0;
    end
    return answer;
  endfunction

  function automatic logic [15:0] known_words();
    logic [15:0] mask;
    for (int word = 0; word < WORDS; word++) mask[word] = known[word];
    return mask;
  endfunction

  // levels of a row, as the latch sees them net of its offset

  function automatic real tap_v(input int code);
    return model.tap_share[code] * model.supply_v;
  endfunction

  // a level between tap code-1 and tap code, below tap 0 or above tap 15 at the ends
  function automatic real edge_v(input int code);
    if (code <= 0) return tap_v(0) / 2.0;
    if (code >= 16) return tap_v(15) + 0.02;
    return (tap_v(code - 1) + tap_v(code)) / 2.0;
  endfunction

  // A full match above vdd is reached through an offset towards a match, with
  // the line itself 10 mV under the supply.
  task automatic shape_row(input int word, input real miss_v, input real full_v);
    real offset_v;
    offset_v = full_v > model.supply_v - 0.01 ? model.supply_v - 0.01 - full_v : 0.0;
    model.offset_mv[word]    = 1000.0 * offset_v;
    model.full_level_v[word] = full_v + offset_v;
    model.miss_level_v[word] = miss_v + offset_v;
  endtask

  // a row that passes the codes low to high
  task automatic shape_window(input int word, input int low, input int high);
    shape_row(word, edge_v(low), edge_v(high + 1));
  endtask

  // scoreboard side of every accepted request, sampled 1 ns before the rising edge

  int          cycle = 0;
  bit          slot_valid [8];
  logic [15:0] slot_key [8];
  logic [15:0] slot_expected [8];
  logic [15:0] slot_care [8];
  int          slot_code [8];

  always @(posedge clk) cycle++;

  always @(negedge clk) begin
    #(HALF_PERIOD - 1.0);
    if (rst_n === 1'b1 && request === 1'b1 && ready === 1'b1) begin
      if (request_write) begin
        if (request_address <= 5'd16) begin
          stored[request_address] = request_data;
          known[request_address]  = 1'b1;
          writes_expected++;
        end
      end else begin
        slot_valid[(cycle + 1) % 8]    = 1'b1;
        slot_key[(cycle + 1) % 8]      = request_key;
        slot_expected[(cycle + 1) % 8] = expected_match(request_key, code_expected);
        slot_care[(cycle + 1) % 8]     = known_words();
        slot_code[(cycle + 1) % 8]     = code_expected;
        searches_expected++;
      end
    end
  end

  always @(negedge rst_n)
    for (int slot = 0; slot < 8; slot++) slot_valid[slot] = 1'b0;

  // result checks 1 ns after each rising edge
  logic [15:0] expected, care;
  logic        hit_expected;
  int          index_expected;
  real         trim_moved_ns = 0.0;

  int          rising, result;

  always @(posedge clk) begin
    #1;
    rising = (cycle + 7) % 8;
    result = (cycle + 6) % 8;
    if (rst_n === 1'b1) begin
      if (slot_valid[rising]) begin
        if (search !== 1'b1)
          fail($sformatf("search %h accepted but search is %b", slot_key[rising], search));
        if (trim !== 4'(slot_code[rising]))
          fail($sformatf("search %h sensed at code %0d, expected %0d", slot_key[rising], trim, slot_code[rising]));
      end else if (search === 1'b1) begin
        if (trim_busy !== 1'b1)
          fail("search without a request or a trim run");
        else if ($realtime - 1.0 - trim_moved_ns < HOLD_CYCLES * PERIOD)
          fail($sformatf("trim search %0.1f ns after code %0d reached the pins", $realtime - 1.0 - trim_moved_ns,
                         trim));
      end

      if (slot_valid[result]) begin
        slot_valid[result] = 1'b0;
        expected = slot_expected[result];
        care     = slot_care[result];
        hit_expected   = |(expected & care);
        index_expected = 0;
        for (int word = WORDS - 1; word >= 0; word--)
          if (expected[word] && care[word]) index_expected = word;
        if (result_valid !== 1'b1)
          fail($sformatf("search %h, result_valid is %b", slot_key[result], result_valid));
        else if (((result_match ^ expected) & care) !== 16'd0)
          fail($sformatf("search %h at code %0d, match %h, expected %h", slot_key[result],
                         slot_code[result], result_match, expected & care));
        else if (care !== 16'hffff)
          ;
        else if (result_hit !== hit_expected)
          fail($sformatf("search %h, hit %b, expected %b", slot_key[result], result_hit, hit_expected));
        else if (hit_expected && result_index !== 4'(index_expected))
          fail($sformatf("search %h, index %0d, expected %0d", slot_key[result], result_index,
                         index_expected));
      end else if (result_valid === 1'b1 && trim_busy !== 1'b1) begin
        fail("result_valid without a search");
      end
    end
  end

  // the trim pins move at a falling edge, or at reset
  always @(trim) begin
    if (rst_n === 1'b1 && clk !== 1'b0) fail($sformatf("trim pins moved to %0d at a rising edge", trim));
    trim_moved_ns = $realtime;
  end

  // requests

  int          ready_limit = READY_CYCLES;
  logic [15:0] key_list [LIST];
  int          key_count;

  // Drives one request from a falling edge and returns after the rising edge
  // that accepts it, with the request still driven.
  task automatic issue(input bit write, input int address, input logic [15:0] value, output int waited);
    bit taken;
    @(negedge clk);
    request         = 1'b1;
    request_write   = write;
    request_address = 5'(address);
    request_data    = write ? value : 16'h0000;
    request_key     = write ? 16'h0000 : value;
    waited = 0;
    forever begin
      #(HALF_PERIOD - 1.0);
      taken = ready === 1'b1 && rst_n === 1'b1;
      @(posedge clk);
      if (taken) break;
      waited++;
      if (waited >= ready_limit) begin
        fail($sformatf("time-out waiting for ready, %s %h", write ? "write" : "search", value));
        waited = -1;
        break;
      end
      @(negedge clk);
    end
  endtask

  task automatic release_request();
    @(negedge clk);
    request       = 1'b0;
    request_write = 1'b0;
  endtask

  task automatic write_word(input int address, input logic [15:0] value);
    int waited;
    issue(1'b1, address, value, waited);
    release_request();
  endtask

  task automatic search_for(input logic [15:0] value);
    int waited;
    issue(1'b0, 0, value, waited);
    release_request();
  endtask

  task automatic add_key(input logic [15:0] value);
    key_list[key_count] = value;
    key_count++;
  endtask

  // a request every cycle, each accepted at the first edge
  task automatic search_list(input string label);
    int waited, late = 0;
    for (int index = 0; index < key_count; index++) begin
      issue(1'b0, 0, key_list[index], waited);
      if (waited != 0) late++;
    end
    release_request();
    if (late != 0) fail($sformatf("%s, %0d of %0d searches not accepted at once", label, late, key_count));
    key_count = 0;
    idle(3);
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  task automatic check_storage(input string label);
    idle(2);
    for (int word = 0; word <= WORDS; word++)
      if (known[word] && (model.copy_a[word] !== stored[word] || model.copy_b[word] !== stored[word]))
        fail($sformatf("%s, word %0d holds %h and %h, expected %h", label, word, model.copy_a[word],
                       model.copy_b[word], stored[word]));
  endtask

  task automatic check_counts(input string label);
    idle(3);
    if (model.writes != writes_expected)
      fail($sformatf("%s, the macro saw %0d writes, expected %0d", label, model.writes, writes_expected));
    if (model.searches != searches_expected)
      fail($sformatf("%s, the macro saw %0d searches, expected %0d", label, model.searches, searches_expected));
    if (model.violations != violations_seen)
      fail($sformatf("%s, %0d sequencing violations at the macro", label, model.violations - violations_seen));
    violations_seen = model.violations;
  endtask

  // every stored word, and each with one bit inverted, back to back
  task automatic search_words(input string label);
    for (int word = 0; word < WORDS; word++) begin
      add_key(stored[word]);
      add_key(stored[word] ^ (16'd1 << word));
    end
    search_list(label);
  endtask

  // trim

  task automatic load_code(input int code);
    @(posedge clk);
    #1;
    trim_load  = 1'b1;
    trim_value = 4'(code);
    @(negedge clk);
    #1;
    trim_load = 1'b0;
    code_expected = code;
    if (trim !== 4'(code) || trim_code !== 4'(code))
      fail($sformatf("trim_load %0d, pins %0d and register %0d", code, trim, trim_code));
  endtask

  task automatic wait_done(input string label, output int cycles);
    cycles = 0;
    while (trim_done !== 1'b1 && cycles < TRIM_CYCLES) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (trim_done !== 1'b1) fail($sformatf("%s, time-out waiting for trim_done", label));
  endtask

  // Starts a trim run and checks its outcome. low > high is a replica that
  // passes no code.
  task automatic run_trim(input string name, input int low, input int high, input bit fail_expected,
                          input int window_low_expected, input int window_high_expected);
    int  cycles;
    int  code;
    bit  found;
    found = low <= high;
    if (found) shape_window(REPLICA, low, high);
    else       shape_row(REPLICA, edge_v(0) / 2.0, edge_v(0));
    code = fail_expected ? MID_SCALE : (low + high + 1) / 2;

    @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    if (trim_busy !== 1'b1) fail($sformatf("trim %s, busy is %b after start", name, trim_busy));
    wait_done({"trim ", name}, cycles);
    if (trim_done !== 1'b1) return;
    writes_expected   += 1;
    searches_expected += 32;
    known[REPLICA] = 1'b0;
    if (trim !== 4'(code))
      fail($sformatf("trim %s, pins at %0d as done rises, expected %0d", name, trim, code));
    if (trim_fail !== fail_expected)
      fail($sformatf("trim %s, fail %b, expected %b", name, trim_fail, fail_expected));
    if (trim_window_found !== found)
      fail($sformatf("trim %s, window_found %b, expected %b", name, trim_window_found, found));
    else if (found && (trim_window_low !== 4'(window_low_expected) || trim_window_high !== 4'(window_high_expected)))
      fail($sformatf("trim %s, window %0d to %0d, expected %0d to %0d", name, trim_window_low, trim_window_high,
                     window_low_expected, window_high_expected));
    idle(2);
    #1;
    if (trim_busy !== 1'b0 || trim !== 4'(code) || trim_code !== 4'(code))
      fail($sformatf("trim %s, busy %b, pins %0d and register %0d after done, expected %0d", name, trim_busy,
                     trim, trim_code, code));
    code_expected = code;
    shape_window(REPLICA, DATA_LOW, DATA_HIGH);
    $display("trim %-12s code %0d fail %b window %0d to %0d found %b, %0d cycles", name, trim_code, trim_fail,
             trim_window_low, trim_window_high, trim_window_found, cycles);
  endtask

  // reset

  task automatic check_after_reset(input string label);
    code_expected = MID_SCALE;
    writes_expected   = model.writes;
    searches_expected = model.searches;
    #1;
    if (result_valid !== 1'b0 || trim_busy !== 1'b0 || trim_done !== 1'b0 || trim_fail !== 1'b0)
      fail($sformatf("%s, result_valid %b busy %b done %b fail %b after reset", label, result_valid, trim_busy,
                     trim_done, trim_fail));
    if (wl !== '0 || wen !== 1'b0 || search !== 1'b0)
      fail($sformatf("%s, wl %h wen %b search %b after reset", label, wl, wen, search));
    if (trim !== 4'(MID_SCALE) || trim_code !== 4'(MID_SCALE))
      fail($sformatf("%s, pins %0d and register %0d after reset", label, trim, trim_code));
    // ready may wait for the falling edge after the release
    @(posedge clk);
    @(negedge clk);
    #1;
    if (ready !== 1'b1) fail($sformatf("%s, ready %b a cycle after reset", label, ready));
  endtask

  task automatic pulse_reset(input string label);
    reset_n = 1'b0;
    idle(2);
    #(HALF_PERIOD / 2.0);
    reset_n = 1'b1;
    check_after_reset(label);
  endtask

  // data words differ in at least two bits, the same in the top two nibbles
  function automatic logic [15:0] pattern(input int word);
    return {4'(word), 4'(~word), 4'(word * 5 + 3), 4'(word ^ 9)};
  endfunction

  initial begin
    int waited;

    // the model sets its own defaults at time zero
    wait (power_on_n === 1'b0);
    #1;
    for (int word = 0; word < WORDS; word++) shape_window(word, DATA_LOW, DATA_HIGH);
    shape_window(REPLICA, DATA_LOW, DATA_HIGH);
    wait (power_on_n === 1'b1);
    check_after_reset("power-on reset");

    // every word and the replica
    for (int word = 0; word < WORDS; word++) write_word(word, pattern(word));
    write_word(REPLICA, 16'h5aa5);
    check_storage("first writes");
    search_words("hits and single-bit misses");
    add_key(16'h0000);
    add_key(16'hffff);
    add_key(16'h5aa5);
    add_key(16'h1234);
    add_key(16'h0f0f);
    search_list("misses");
    check_counts("first searches");

    // one bit inverted in every position of one word
    for (int bit_index = 0; bit_index < 16; bit_index++) add_key(stored[6] ^ (16'd1 << bit_index));
    search_list("single-bit misses of word 6");

    // lowest index among several hits
    write_word(14, 16'hc3a7);
    write_word(9, 16'hc3a7);
    write_word(3, 16'hc3a7);
    search_for(16'hc3a7);
    write_word(0, 16'hc3a7);
    write_word(15, 16'hc3a7);
    search_for(16'hc3a7);
    write_word(0, pattern(0));
    search_for(16'hc3a7);
    write_word(REPLICA, 16'h7e81);
    search_for(16'h7e81);
    idle(2);
    if (match[16] !== 1'b1) fail("the replica missed its own data, so its exclusion from the hit is not shown");
    check_storage("several hits");
    check_counts("several hits");

    // a write, then a search at the next edge, then a write behind it
    issue(1'b1, 11, 16'h2b2b, waited);
    issue(1'b0, 0, 16'h2b2b, waited);
    if (waited != 0) fail("search behind a write was held back");
    issue(1'b1, 11, pattern(11), waited);
    issue(1'b0, 0, pattern(11), waited);
    release_request();
    idle(3);
    for (int word = 0; word < WORDS; word++) write_word(word, pattern(word));
    check_storage("rewrites");

    // back to back over every word
    for (int index = 0; index < 48; index++)
      add_key(index % 3 == 2 ? stored[(7 * index) % WORDS] ^ (16'd1 << (index % 16)) : stored[(5 * index) % WORDS]);
    search_list("back to back");
    check_counts("back to back");

    // trim runs, each followed by searches at the new code
    run_trim("normal", 5, 12, 1'b0, 5, 12);
    search_words("after the normal trim");
    run_trim("none", 1, 0, 1'b1, 0, 0);
    run_trim("every code", 0, 15, 1'b1, 0, 15);
    run_trim("touches 0", 0, 9, 1'b1, 0, 9);
    run_trim("reaches 15", 6, 15, 1'b0, 6, 15);
    search_words("after the trim to 15");
    check_storage("trim runs");
    check_counts("trim runs");

    // a request during a trim run waits for its end
    @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    ready_limit = TRIM_CYCLES;
    issue(1'b0, 0, stored[2], waited);
    ready_limit = READY_CYCLES;
    release_request();
    if (trim_busy !== 1'b0) fail($sformatf("search during a trim run accepted after %0d cycles", waited));
    writes_expected   += 1;
    searches_expected += 32;
    code_expected = (DATA_LOW + DATA_HIGH + 1) / 2;
    idle(3);
    if (trim !== 4'(code_expected))
      fail($sformatf("trim behind a search, pins at %0d, expected %0d", trim, code_expected));
    check_counts("search during a trim run");

    // loaded codes reach the macro
    load_code(12);
    search_words("code 12 loaded");
    load_code(DATA_HIGH + 1);
    search_words("code above the words' window");
    load_code(DATA_LOW - 1);
    search_words("code below the words' window");
    load_code(10);
    search_words("code 10 loaded");
    check_counts("loaded codes");

    // a search accepted the cycle before a trim start is sensed at the loaded code
    issue(1'b0, 0, stored[4] ^ 16'h0100, waited);
    @(negedge clk);
    request = 1'b0;
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    wait_done("trim behind a search", waited);
    writes_expected   += 1;
    searches_expected += 32;
    code_expected = (DATA_LOW + DATA_HIGH + 1) / 2;
    check_counts("search before a trim start");

    // reset in the middle of a write, with the word line high
    issue(1'b1, 5, 16'h9e37, waited);
    @(negedge clk);
    request = 1'b0;
    request_write = 1'b0;
    #(HALF_PERIOD / 2.0);
    if (wl[5] !== 1'b1 || wen !== 1'b1) fail($sformatf("write of word 5, wl %h wen %b before reset", wl, wen));
    known[5] = 1'b0;
    pulse_reset("reset during a write");
    write_word(5, pattern(5));
    check_storage("write after reset");
    search_words("after reset during a write");
    check_counts("after reset during a write");

    // reset in the middle of a search, after sense
    issue(1'b0, 0, stored[8], waited);
    @(negedge clk);
    request = 1'b0;
    @(posedge clk);
    #(HALF_PERIOD / 2.0);
    if (search !== 1'b1) fail("search not high before reset");
    pulse_reset("reset during a search");
    idle(2);
    #1;
    if (result_valid !== 1'b0) fail("result_valid after reset during a search");
    search_words("after reset during a search");
    write_word(REPLICA, 16'h3c3c);
    check_storage("after reset during a search");
    check_counts("after reset during a search");

    // reset in the middle of a trim run
    @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    idle(150);
    #(HALF_PERIOD / 2.0);
    pulse_reset("reset during a trim run");
    known[REPLICA] = 1'b0;
    search_words("after reset during a trim run");
    run_trim("after reset", 5, 12, 1'b0, 5, 12);
    search_words("after the last trim");
    check_storage("end");
    check_counts("end");

    $display("%0d writes, %0d searches, %0d violations at the macro", model.writes, model.searches,
             model.violations);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // a hang prints no summary
  initial begin
    #(200000.0 * PERIOD);
    $display("time-out of the whole bench");
    $fatal(1, "logic bench hung");
  end

endmodule
