`timescale 1ns / 1ps

module pemtagcam_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        request,
    input  logic        request_write,
    input  logic [4:0]  request_address,
    input  logic [15:0] request_data,
    input  logic [15:0] request_key,
    output logic        ready,
    output logic        result_valid,
    output logic [16:0] result_match,
    output logic        result_hit,
    output logic [3:0]  result_index,

    output logic [16:0] wl,
    output logic        wen,
    output logic [15:0] wdata,
    output logic [15:0] key,
    output logic        search,
    input  logic [16:0] match
);

  // The word line rises at a falling edge and falls at the next rising edge,
  // search and wen rise at a rising edge and fall at a falling edge. Each is
  // the exclusive or of a rising-edge and a falling-edge register, so only one
  // input changes at any edge and the output cannot glitch.

  logic        write_first;
  logic        search_next;
  logic [4:0]  write_address;
  logic [15:0] key_next;

  logic        search_rise, search_fall;
  logic        wen_rise, wen_fall;
  logic [16:0] wl_rise, wl_fall;

  logic        accept, accept_write, accept_search;

  // a write may not start while a search is about to rise or a write runs
  // Reset clears wen at the falling edge after the word line has fallen, so a
  // write cut short by reset still ends with its bitlines driven.
  logic wen_reset_n;
  always_ff @(negedge clk) wen_reset_n <= rst_n;

  assign ready         = rst_n && wen_reset_n && (!request_write || !(write_first || search_next));
  assign accept        = request && ready;
  assign accept_write  = accept && request_write;
  assign accept_search = accept && !request_write;

  // rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_first   <= 1'b0;
      search_next   <= 1'b0;
      write_address <= '0;
      key_next      <= '0;
      wdata         <= '0;
      search_rise   <= 1'b0;
      wl_rise       <= '0;
    end else begin
      write_first <= accept_write;
      search_next <= accept_search;

      if (accept_write) begin
        write_address <= request_address;
        wdata         <= request_data;
      end
      if (accept_search)
        key_next <= request_key;

      if (search_next)
        search_rise <= ~search_rise;

      wl_rise <= wl_fall;
    end
  end

  // falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      key         <= '0;
      search_fall <= 1'b0;
      wl_fall     <= '0;
    end else begin
      if (search_next)
        key <= key_next;

      search_fall <= search_rise;

      if (write_first && write_address <= 5'd16)
        wl_fall <= wl_fall ^ (17'd1 << write_address);
    end
  end

  // wen, with the delayed reset
  always_ff @(posedge clk or negedge wen_reset_n)
    if (!wen_reset_n)      wen_rise <= 1'b0;
    else if (accept_write) wen_rise <= ~wen_rise;

  always_ff @(negedge clk or negedge wen_reset_n)
    if (!wen_reset_n)      wen_fall <= 1'b0;
    // wen stays up over the falling edge of the first write cycle
    else if (!write_first) wen_fall <= wen_rise;

  assign search = search_rise ^ search_fall;
  assign wen    = wen_rise ^ wen_fall;
  assign wl     = wl_rise ^ wl_fall;

  // match capture at the falling edge that ends the search
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result_valid <= 1'b0;
      result_match <= '0;
    end else begin
      result_valid <= search;
      if (search)
        result_match <= match;
    end
  end

  // lowest matching word, the replica excluded
  always_comb begin
    result_hit   = 1'b0;
    result_index = '0;
    for (int word = 15; word >= 0; word--)
      if (result_match[word]) begin
        result_hit   = 1'b1;
        result_index = 4'(word);
      end
  end

endmodule
