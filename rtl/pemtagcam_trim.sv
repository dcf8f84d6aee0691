`timescale 1ns / 1ps

module pemtagcam_trim #(
    parameter logic [15:0] PATTERN     = 16'hb4c3,
    parameter int          MISS_BIT    = 5,
    parameter int          HOLD_CYCLES = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  code,
    output logic        window_found,
    output logic [3:0]  window_low,
    output logic [3:0]  window_high,

    output logic        request,
    output logic        request_write,
    output logic [4:0]  request_address,
    output logic [15:0] request_data,
    output logic [15:0] request_key,
    input  logic        ready,
    input  logic        result_valid,
    // the words are not searched, only the replica
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [16:0] result_match
    /* verilator lint_on UNUSEDSIGNAL */
);

  localparam logic [4:0] REPLICA = 5'd16;
  localparam logic [3:0] MID_SCALE = 4'd8;

  typedef enum logic [3:0] {
    IDLE, WRITE, HOLD, FULL_REQUEST, FULL_WAIT, MISS_REQUEST, MISS_WAIT, FINISH, APPLY
  } state_t;

  state_t     state;
  logic [3:0] step;
  logic [3:0] code_next;
  logic [3:0] hold_count;
  logic       full_reads_one;

  logic       step_passes;
  logic [3:0] window_middle;

  assign request         = state == WRITE || state == FULL_REQUEST || state == MISS_REQUEST;
  assign request_write   = state == WRITE;
  assign request_address = REPLICA;
  assign request_data    = PATTERN;
  assign request_key     = state == MISS_REQUEST ? PATTERN ^ (16'd1 << MISS_BIT) : PATTERN;

  assign busy        = state != IDLE;
  assign step_passes = full_reads_one && !result_match[16];
  // The midpoint rounds up, because the top of the window is held at code 14
  // or 15 by the end of the ladder while the full match lies above it.
  assign window_middle = 4'((5'(window_low) + 5'(window_high) + 5'd1) >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      step           <= '0;
      code_next      <= MID_SCALE;
      hold_count     <= '0;
      full_reads_one <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
      window_found   <= 1'b0;
      window_low     <= '0;
      window_high    <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state        <= WRITE;
            done         <= 1'b0;
            fail         <= 1'b0;
            window_found <= 1'b0;
            window_low   <= '0;
            window_high  <= '0;
          end

        WRITE:
          if (ready) begin
            state      <= HOLD;
            step       <= '0;
            code_next  <= '0;
            hold_count <= '0;
          end

        // the code changes at the next falling edge and settles for HOLD_CYCLES
        HOLD: begin
          hold_count <= hold_count + 1'b1;
          if (hold_count == 4'(HOLD_CYCLES - 1))
            state <= FULL_REQUEST;
        end

        FULL_REQUEST:
          if (ready) state <= FULL_WAIT;

        FULL_WAIT:
          if (result_valid) begin
            full_reads_one <= result_match[16];
            state          <= MISS_REQUEST;
          end

        MISS_REQUEST:
          if (ready) state <= MISS_WAIT;

        MISS_WAIT:
          if (result_valid) begin
            if (step_passes) begin
              if (!window_found) window_low <= step;
              window_high  <= step;
              window_found <= 1'b1;
            end
            if (step == 4'd15) begin
              state <= FINISH;
            end else begin
              step       <= step + 1'b1;
              code_next  <= step + 1'b1;
              hold_count <= '0;
              state      <= HOLD;
            end
          end

        // A window that reaches code 15 is kept, because tap 15 is vdd and a
        // full match can still read 1 there on a part whose latch offset
        // favours it. A window at code 0 has lost its lower edge.
        FINISH: begin
          if (!window_found || window_low == 4'd0) begin
            fail      <= 1'b1;
            code_next <= MID_SCALE;
          end else begin
            code_next <= window_middle;
          end
          state <= APPLY;
        end

        // done rises once the code is at the pins
        APPLY: begin
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // trim pins change at a falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) code <= MID_SCALE;
    else        code <= code_next;
  end

endmodule
