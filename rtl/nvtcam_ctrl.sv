// NVTCAM controller
`timescale 1ns/1ps

// The chip's power-on reset must hold rst_n low and the core's RST high together
// until GOOD is high, and must release rst_n synchronously to clk.
module nvtcam_ctrl
  import nvtcam_pkg::*;
#(
  parameter int SETTLE_CYCLES = 16
) (
  input  logic               clk,
  input  logic               rst_n,

  // host commands
  input  logic               cmd_valid,
  output logic               cmd_ready,
  input  logic [2:0]         cmd_op,
  input  logic [2:0]         cmd_addr,
  input  logic [BITS-1:0]    cmd_key,
  input  logic [BITS-1:0]    cmd_mask,

  // responses
  output logic               resp_valid,
  output logic               resp_hit,
  output logic [2:0]         resp_index,
  output logic [WORDS-1:0]   resp_match,
  output logic               resp_error,

  // analog core
  output logic               core_sleep,
  output logic               core_act,
  output logic               core_srch,
  output logic               core_set,
  output logic               core_clr,
  output logic [WORDS-1:0]   core_sel,
  output logic [COLUMNS-1:0] core_d1,
  output logic [COLUMNS-1:0] core_d0,
  input  logic [WORDS-1:0]   core_match,
  input  logic               core_good
);

  typedef enum logic [2:0] {
    STARTUP,
    IDLE,
    PRIME,
    EVALUATE,
    SETUP,
    PULSE,
    SETTLE
  } state_t;

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

  state_t                state;
  op_t                   op;
  logic [BITS-1:0]       key;
  logic [BITS-1:0]       care;
  logic [1:0]            step;
  logic [COUNT_BITS-1:0] settle_count;

  logic                  good_ok;
  logic                  good_lost;
  logic                  accept;
  logic                  first_hit;
  logic [2:0]            first_index;
  pulse_t                kind;

  // Column values of a search
  function automatic logic [2*COLUMNS-1:0] search_columns(
    input logic [BITS-1:0] search_key,
    input logic [BITS-1:0] search_mask
  );
    return {1'b1, search_key & search_mask, 1'b0, ~search_key & search_mask};
  endfunction

  // Column values of a write pulse
  function automatic logic [2*COLUMNS-1:0] pulse_columns(
    input pulse_t          pulse,
    input logic [BITS-1:0] value,
    input logic [BITS-1:0] cares
  );
    case (pulse)
      PULSE_CLEAR_VALID: return {1'b0, {BITS{1'b0}}, 1'b1, {BITS{1'b0}}};
      PULSE_SET_DATA:    return {1'b0, {BITS{1'b1}}, 1'b0, {BITS{1'b0}}};
      PULSE_CLEAR_DATA:  return {1'b0, value & cares, 1'b0, ~value & cares};
      default:           return {1'b1, {BITS{1'b0}}, 1'b0, {BITS{1'b0}}};
    endcase
  endfunction

  // Pulse order of each write command
  function automatic pulse_t pulse_kind(input op_t command, input logic [1:0] index);
    case (command)
      OP_INIT: begin
        if (index == 2'd0) return PULSE_SET_VALID;
        else               return PULSE_CLEAR_VALID;
      end
      OP_INVALIDATE: return PULSE_CLEAR_VALID;
      default: begin
        case (index)
          2'd0:    return PULSE_CLEAR_VALID;
          2'd1:    return PULSE_SET_DATA;
          2'd2:    return PULSE_CLEAR_DATA;
          default: return PULSE_SET_VALID;
        endcase
      end
    endcase
  endfunction

  function automatic logic [1:0] last_step(input op_t command);
    case (command)
      OP_WRITE: return 2'd3;
      OP_INIT:  return 2'd1;
      default:  return 2'd0;
    endcase
  endfunction

  nvtcam_good_sync good_sync (
    .clk     (clk),
    .rst_n   (rst_n),
    .good    (core_good),
    .good_ok (good_ok)
  );

  nvtcam_first_match #(.WORDS(WORDS)) lowest_match (
    .match (core_match),
    .hit   (first_hit),
    .index (first_index)
  );

  assign accept    = cmd_valid && cmd_ready;
  // Every busy state ends its command on the first edge that sees GOOD lost,
  // so no later pulse of that command can follow
  assign good_lost = !good_ok;
  assign kind      = pulse_kind(op, step);

  // End a command with its response and take the next one
  task automatic complete(input logic error, input logic search);
    resp_valid <= 1'b1;
    resp_error <= error;
    resp_hit   <= search && !error && first_hit;
    resp_index <= (search && !error) ? first_index : 3'd0;
    resp_match <= (search && !error) ? core_match : '0;
    state      <= IDLE;
    cmd_ready  <= 1'b1;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= STARTUP;
      op           <= OP_SEARCH;
      key          <= '0;
      care         <= '0;
      step         <= '0;
      settle_count <= '0;
      cmd_ready    <= 1'b0;
      resp_valid   <= 1'b0;
      resp_hit     <= 1'b0;
      resp_index   <= '0;
      resp_match   <= '0;
      resp_error   <= 1'b0;
      core_sleep   <= 1'b0;
      core_act     <= 1'b0;
      core_srch    <= 1'b0;
      core_set     <= 1'b0;
      core_clr     <= 1'b0;
      core_sel     <= '0;
      core_d1      <= '0;
      core_d0      <= '0;
    end else begin
      resp_valid <= 1'b0;

      case (state)
        // Wait for GOOD after reset
        STARTUP: begin
          if (good_ok) begin
            state     <= IDLE;
            cmd_ready <= 1'b1;
          end
        end

        IDLE: begin
          // Hold the array in search mode between commands
          core_act <= good_ok && !core_sleep;

          if (accept) begin
            op    <= op_t'(cmd_op);
            key   <= cmd_key;
            care  <= cmd_mask;
            step  <= '0;

            // Reply to every error without touching the core
            if (core_sleep) begin
              if (cmd_op == OP_WAKE) begin
                core_sleep   <= 1'b0;
                settle_count <= COUNT_BITS'(SETTLE_CYCLES - 1);
                state        <= SETTLE;
                cmd_ready    <= 1'b0;
              end else begin
                complete(1'b1, 1'b0);
              end
            end else if (!good_ok || cmd_op > OP_WAKE) begin
              complete(1'b1, 1'b0);
            end else begin
              case (cmd_op)
                OP_SEARCH: begin
                  {core_d1, core_d0} <= search_columns(cmd_key, cmd_mask);
                  cmd_ready          <= 1'b0;
                  if (core_act) begin
                    core_srch <= 1'b1;
                    state     <= EVALUATE;
                  end else begin
                    state <= PRIME;
                  end
                end

                OP_WRITE, OP_INVALIDATE, OP_INIT: begin
                  core_act           <= 1'b0;
                  core_sel           <= WORDS'(1) << cmd_addr;
                  {core_d1, core_d0} <= pulse_columns(pulse_kind(op_t'(cmd_op), 2'd0),
                                                      cmd_key, cmd_mask);
                  state              <= SETUP;
                  cmd_ready          <= 1'b0;
                end

                OP_SLEEP: begin
                  core_sleep <= 1'b1;
                  core_act   <= 1'b0;
                  core_sel   <= '0;
                  core_d1    <= '0;
                  core_d0    <= '0;
                  complete(1'b0, 1'b0);
                end

                default: complete(1'b0, 1'b0);
              endcase
            end
          end
        end

        // Precharge with ACT high, because a parked cell holds its match line low
        PRIME: begin
          if (good_lost) begin
            core_act <= 1'b0;
            complete(1'b1, 1'b0);
          end else begin
            core_srch <= 1'b1;
            state     <= EVALUATE;
          end
        end

        // Capture the match vector on the edge that ends SRCH
        EVALUATE: begin
          core_srch <= 1'b0;
          if (good_lost) core_act <= 1'b0;
          complete(good_lost, 1'b1);
        end

        // Raise the strobe after a cycle of stable select and column data
        SETUP: begin
          if (good_lost) begin
            core_sel <= '0;
            core_d1  <= '0;
            core_d0  <= '0;
            complete(1'b1, 1'b0);
          end else begin
            core_set <= (kind == PULSE_SET_DATA) || (kind == PULSE_SET_VALID);
            core_clr <= (kind == PULSE_CLEAR_DATA) || (kind == PULSE_CLEAR_VALID);
            state    <= PULSE;
          end
        end

        // Column data stays until the strobe has fallen, then moves to the next pulse
        PULSE: begin
          core_set <= 1'b0;
          core_clr <= 1'b0;
          if (good_lost || step == last_step(op)) begin
            core_sel <= '0;
            core_d1  <= '0;
            core_d0  <= '0;
            complete(good_lost, 1'b0);
          end else begin
            step               <= step + 2'd1;
            {core_d1, core_d0} <= pulse_columns(pulse_kind(op, step + 2'd1), key, care);
            state              <= SETUP;
          end
        end

        // Judge GOOD only at the end, because the supply monitor starts with the core
        SETTLE: begin
          if (settle_count != '0) begin
            settle_count <= settle_count - COUNT_BITS'(1);
          end else begin
            core_act <= good_ok;
            complete(!good_ok, 1'b0);
          end
        end

        default: begin
          state     <= IDLE;
          cmd_ready <= 1'b1;
        end
      endcase
    end
  end

endmodule
