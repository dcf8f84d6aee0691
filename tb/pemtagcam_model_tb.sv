`timescale 1ns / 1ps

module pemtagcam_model_tb;

  localparam logic [15:0] PATTERN = 16'ha5c3;
  localparam int RANDOM_SEARCHES = 50;

  logic clk, rst_n;

  bench_clock clock (.*);

  logic        request = 1'b0, request_write = 1'b0, ready, result_valid, result_hit;
  logic [4:0]  request_address = '0;
  logic [15:0] request_data = '0, request_key = '0;
  logic [16:0] result_match;
  logic [3:0]  result_index;
  logic [16:0] wl, match;
  logic        wen, search;
  logic [15:0] wdata, key;
  // the delay bench's mid-scale code
  logic [3:0]  trim = 4'd8;

  pemtagcam_ctrl controller (.*);

  pemtagcam_model model (.*);

  logic [15:0] stored [17];
  int          errors = 0;
  real         search_rose;
  // fixed seed of the random words and keys
  integer      seed = 7;

  always @(posedge search) search_rose = $realtime;

  task automatic issue(input logic write, input logic [4:0] address, input logic [15:0] value);
    request         <= 1'b1;
    request_write   <= write;
    request_address <= address;
    request_data    <= value;
    request_key     <= value;
    @(posedge clk);
    while (!ready) @(posedge clk);
    request <= 1'b0;
  endtask

  task automatic write_word(input int address, input logic [15:0] value);
    issue(1'b1, 5'(address), value);
    stored[address] = value;
    repeat (2) @(posedge clk);
  endtask

  // search, check every word against the stored copy and return the delay of a falling match
  task automatic search_key(input logic [15:0] value, input int word, output real delay);
    real fell;
    issue(1'b0, 5'd0, value);
    fell = -1.0;
    fork
      begin
        @(negedge match[word]);
        fell = $realtime;
      end
    join_none
    @(posedge result_valid);
    @(posedge clk);
    disable fork;
    for (int index = 0; index < 17; index++)
      if (result_match[index] !== (stored[index] == value)) begin
        errors++;
        $display("word %0d read %b for key %h", index, result_match[index], value);
      end
    delay = fell < 0.0 ? -1.0 : fell - search_rose;
  endtask

  // A storage strike below the critical charge leaves the word, and one above
  // it flips one copy, which stays until the word is written again. A compare
  // strike of 2.8 fC on a full match during evaluation leaves it a match, and
  // one of 100 fC turns it into a miss.
  task automatic strike_checks();
    real ignored;
    model.strike_storage(5, 3, 1'b0, 0.5 * model.qcrit_hold_fc);
    search_key(stored[5], 5, ignored);
    model.strike_storage(5, 3, 1'b0, 2.0 * model.qcrit_hold_fc);
    if (model.copy_a[5][3] === stored[5][3] || model.copy_b[5][3] !== stored[5][3]) begin
      errors++;
      $display("a storage strike above the critical charge did not flip one copy");
    end
    write_word(5, 16'($random(seed)));
    compare_strike(0, 2.8, 1'b1);
    compare_strike(0, 100.0, 1'b0);
  endtask

  task automatic compare_strike(input int word, input real charge_fc, input logic expected);
    fork
      begin
        @(posedge search);
        #0.1 model.strike_compare(word, charge_fc);
      end
    join_none
    issue(1'b0, 5'd0, stored[word]);
    @(posedge result_valid);
    @(posedge clk);
    if (result_match[word] !== expected) begin
      errors++;
      $display("compare strike of %.1f fC read %b on word %0d", charge_fc, result_match[word], word);
    end
  endtask

  initial begin
    real         first, second, ignored, energy_before;
    @(posedge rst_n);
    @(posedge clk);
    write_word(0, PATTERN);
    write_word(1, PATTERN ^ 16'h8000);
    write_word(2, PATTERN ^ 16'h0001);
    write_word(3, ~PATTERN);
    for (int address = 4; address < 17; address++) write_word(address, 16'($random(seed)));

    // each single-bit miss is searched right after its own hit, so that its match falls
    search_key(PATTERN ^ 16'h8000, 1, ignored);
    search_key(PATTERN, 1, first);
    search_key(PATTERN ^ 16'h0001, 2, ignored);
    search_key(PATTERN, 2, second);
    if (first < 0.0 || second < 0.0) begin
      errors++;
      $display("a single-bit miss did not fall");
    end

    strike_checks();

    energy_before = model.energy_pj;
    for (int number = 0; number < RANDOM_SEARCHES; number++)
      search_key(16'($random(seed)), 0, ignored);

    $display("delay_bit15_ns = %.4f", first);
    $display("delay_bit0_ns = %.4f", second);
    $display("model_energy_pj = %.4f", (model.energy_pj - energy_before) / RANDOM_SEARCHES);
    $display("model_errors = %0d", errors + model.violations);
    $finish(0);
  end

  initial begin
    #200000;
    $display("model bench timed out");
    $finish(1);
  end

endmodule
