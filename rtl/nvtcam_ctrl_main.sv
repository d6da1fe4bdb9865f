// NVTCAM main controller
`timescale 1ns/1ps

// The handshake flip-flops (cmd_ready, resp_valid, resp_error) sit in the always-on
// part, which registers next_ready, next_response and next_error on every edge.
module nvtcam_ctrl_main
  import nvtcam_pkg::*;
#(
  parameter int WAKE_CYCLES = 26,
  parameter int RESET_CYCLES = 3
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               waking,

  // host commands
  input  logic               cmd_valid,
  input  logic               cmd_ready,
  input  logic [2:0]         cmd_op,
  input  logic [2:0]         cmd_addr,
  input  logic [BITS-1:0]    cmd_key,
  input  logic [BITS-1:0]    cmd_mask,

  // handshake for the always-on part
  output logic               next_ready,
  output logic               next_response,
  output logic               next_error,
  output logic               enter_sleep,

  // search result
  output logic               resp_hit,
  output logic [2:0]         resp_index,
  output logic [WORDS-1:0]   resp_match,

  // analog core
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
    LOAD_WAIT,
    REJECT
  } state_t;

  // The wait starts when this block leaves reset, RESET_CYCLES edges after the wake.
  // It must cover the two edges that GOOD takes through its synchronizer.
  localparam int WAIT_START = WAKE_CYCLES - RESET_CYCLES - 1;
  localparam int COUNT_BITS = $clog2(WAIT_START + 1);
  localparam logic [2:0] LAST_WORD = 3'(WORDS - 1);

  typedef struct packed {
    state_t                state;
    op_t                   op;
    logic [2:0]            address;
    logic [BITS-1:0]       key;
    logic [BITS-1:0]       care;
    logic [1:0]            step;
    logic [WORDS-1:0]      loaded;
    logic [COUNT_BITS-1:0] count;
    logic                  act;
    logic                  srch;
    logic                  set;
    logic                  clr;
    logic [WORDS-1:0]      sel;
    logic [COLUMNS-1:0]    d1;
    logic [COLUMNS-1:0]    d0;
    logic                  hit;
    logic [2:0]            index;
    logic [WORDS-1:0]      match;
  } registers_t;

  typedef struct packed {
    logic               set;
    logic               clr;
    logic [WORDS-1:0]   sel;
    logic [COLUMNS-1:0] d1;
    logic [COLUMNS-1:0] d0;
  } pulse_data_t;

  registers_t       now;
  registers_t       next;
  pulse_data_t      pulse;
  pulse_data_t      first;
  logic [1:0]       pulse_step;
  logic [WORDS-1:0] first_loaded;
  logic             good_ok;
  logic             good_lost;
  logic             accept;
  logic             last;
  logic             continues;
  logic             next_word;
  logic             searched;
  logic             first_hit;
  logic [2:0]       first_index;

  function automatic logic is_load(input op_t command);
    return command == OP_LOAD || command == OP_LOAD_EMPTY;
  endfunction

  // Column values of a search
  function automatic logic [2*COLUMNS-1:0] search_columns(
    input logic [BITS-1:0] search_key,
    input logic [BITS-1:0] search_mask
  );
    return {1'b1, search_key & search_mask, 1'b0, ~search_key & search_mask};
  endfunction

  // Column values of a write pulse
  function automatic logic [2*COLUMNS-1:0] pulse_columns(
    input pulse_t          kind,
    input logic [BITS-1:0] value,
    input logic [BITS-1:0] cares
  );
    case (kind)
      PULSE_CLEAR_VALID: return {1'b0, {BITS{1'b0}}, 1'b1, {BITS{1'b0}}};
      PULSE_SET_DATA:    return {1'b0, {BITS{1'b1}}, 1'b0, {BITS{1'b0}}};
      PULSE_CLEAR_DATA:  return {1'b0, value & cares, 1'b0, ~value & cares};
      default:           return {1'b1, {BITS{1'b0}}, 1'b0, {BITS{1'b0}}};
    endcase
  endfunction

  // Pulse order of each command; a load's word 0 starts with the three all-word pulses
  function automatic pulse_t pulse_kind(input op_t command, input logic [2:0] address,
                                        input logic [1:0] step);
    case (command)
      OP_INIT: begin
        if (step == 2'd0) return PULSE_SET_VALID;
        return PULSE_CLEAR_VALID;
      end
      OP_INVALIDATE: return PULSE_CLEAR_VALID;
      OP_LOAD, OP_LOAD_EMPTY: begin
        if (address == 3'd0) begin
          case (step)
            2'd0:    return PULSE_SET_VALID;
            2'd1:    return PULSE_CLEAR_VALID;
            2'd2:    return PULSE_SET_DATA;
            default: return PULSE_CLEAR_DATA;
          endcase
        end
        if (step == 2'd0) return PULSE_CLEAR_DATA;
        return PULSE_SET_VALID;
      end
      default: begin
        case (step)
          2'd0:    return PULSE_CLEAR_VALID;
          2'd1:    return PULSE_SET_DATA;
          2'd2:    return PULSE_CLEAR_DATA;
          default: return PULSE_SET_VALID;
        endcase
      end
    endcase
  endfunction

  function automatic logic [1:0] last_step(input op_t command, input logic [2:0] address);
    case (command)
      OP_WRITE:      return 2'd3;
      OP_INIT:       return 2'd1;
      OP_LOAD, OP_LOAD_EMPTY: begin
        if (address == 3'd0)      return 2'd3;
        if (address == LAST_WORD) return 2'd1;
        return 2'd0;
      end
      default:       return 2'd0;
    endcase
  endfunction

  // Select, strobe and columns of one pulse. A pulse that selects no word (the data
  // pulse of an empty word) keeps its two cycles with no strobe, so a load always
  // takes the same number of cycles.
  function automatic pulse_data_t pulse_at(
    input op_t              command,
    input logic [2:0]       address,
    input logic [1:0]       step,
    input logic [BITS-1:0]  value,
    input logic [BITS-1:0]  cares,
    input logic [WORDS-1:0] loaded
  );
    pulse_data_t result;
    pulse_t      kind;
    kind = pulse_kind(command, address, step);
    result.sel = WORDS'(1) << address;
    if (is_load(command)) begin
      if (kind == PULSE_CLEAR_DATA) begin
        if (command == OP_LOAD_EMPTY) result.sel = '0;
      end else if (kind == PULSE_SET_VALID && address == LAST_WORD) begin
        result.sel = loaded;
      end else begin
        result.sel = '1;
      end
    end
    {result.d1, result.d0} = (result.sel != '0) ? pulse_columns(kind, value, cares) : '0;
    result.set = result.sel != '0 && (kind == PULSE_SET_DATA || kind == PULSE_SET_VALID);
    result.clr = result.sel != '0 && (kind == PULSE_CLEAR_DATA || kind == PULSE_CLEAR_VALID);
    return result;
  endfunction

  // Take the offered write or load command and set up its first pulse
  function automatic registers_t start_command(
    input registers_t       current,
    input logic [2:0]       command,
    input logic [2:0]       address,
    input logic [BITS-1:0]  value,
    input logic [BITS-1:0]  cares,
    input logic [WORDS-1:0] loaded,
    input pulse_data_t      opening
  );
    registers_t result;
    result         = current;
    result.op      = op_t'(command);
    result.address = address;
    result.key     = value;
    result.care    = cares;
    result.step    = 2'd0;
    result.loaded  = loaded;
    result.sel     = opening.sel;
    result.d1      = opening.d1;
    result.d0      = opening.d0;
    result.act     = 1'b0;
    result.state   = SETUP;
    return result;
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
  assign last      = now.step == last_step(now.op, now.address);
  assign continues = is_load(now.op) && now.address != LAST_WORD;
  assign next_word = is_load(op_t'(cmd_op)) && cmd_addr == now.address + 3'd1;

  // Strobe of the pulse in setup, or columns of the pulse that follows a strobe
  assign pulse_step = (now.state == PULSE) ? now.step + 2'd1 : now.step;
  assign pulse      = pulse_at(now.op, now.address, pulse_step, now.key, now.care, now.loaded);

  // First pulse of the offered command
  assign first_loaded = ((cmd_addr == 3'd0) ? '0 : now.loaded) |
                        ((cmd_op == OP_LOAD) ? WORDS'(1) << cmd_addr : '0);
  assign first        = pulse_at(op_t'(cmd_op), cmd_addr, 2'd0, cmd_key, cmd_mask, first_loaded);

  // Icarus warns about every member select of a struct in an always_comb, so the
  // next state is written as a plain always block
  always @* begin
    next          = now;
    next_ready    = cmd_ready;
    next_response = 1'b0;
    next_error    = 1'b0;
    enter_sleep   = 1'b0;
    searched      = 1'b0;

    case (now.state)
      // Wait for GOOD after reset, and also for the footer's ramp after a wake
      STARTUP: begin
        if (now.count != '0) next.count = now.count - COUNT_BITS'(1);
        if (good_ok && (!waking || now.count == '0)) begin
          next.state = IDLE;
          next_ready = 1'b1;
          if (waking) begin
            next.act      = 1'b1;
            next_response = 1'b1;
          end
        end
      end

      IDLE: begin
        // Hold the array in search mode between commands
        next.act = good_ok;

        // Answer at once unless the command goes on
        if (accept) begin
          next_response = 1'b1;
          if (!good_ok) begin
            next_error = 1'b1;
          end else begin
            case (cmd_op)
              OP_SEARCH: begin
                next_response      = 1'b0;
                next_ready         = 1'b0;
                {next.d1, next.d0} = search_columns(cmd_key, cmd_mask);
                if (now.act) begin
                  next.srch  = 1'b1;
                  next.state = EVALUATE;
                end else begin
                  next.state = PRIME;
                end
              end

              OP_WRITE, OP_INVALIDATE, OP_INIT, OP_LOAD, OP_LOAD_EMPTY: begin
                if (is_load(op_t'(cmd_op)) && cmd_addr != 3'd0) begin
                  next_error = 1'b1;
                end else begin
                  next_response = 1'b0;
                  next_ready    = 1'b0;
                  next = start_command(next, cmd_op, cmd_addr, cmd_key, cmd_mask,
                                       first_loaded, first);
                end
              end

              OP_SLEEP: begin
                next.act    = 1'b0;
                next.sel    = '0;
                next.d1     = '0;
                next.d0     = '0;
                enter_sleep = 1'b1;
              end

              // Wake while awake
              default: ;
            endcase
          end
        end
      end

      // Precharge with ACT high, because a parked cell holds its match line low
      PRIME: begin
        if (good_lost) begin
          next.act      = 1'b0;
          next.state    = IDLE;
          next_ready    = 1'b1;
          next_response = 1'b1;
          next_error    = 1'b1;
        end else begin
          next.srch  = 1'b1;
          next.state = EVALUATE;
        end
      end

      // Capture the match vector on the edge that ends SRCH
      EVALUATE: begin
        next.srch     = 1'b0;
        next.act      = now.act && good_ok;
        next.state    = IDLE;
        next_ready    = 1'b1;
        next_response = 1'b1;
        next_error    = good_lost;
        searched      = 1'b1;
      end

      // Raise the strobe after a cycle of stable select and column data
      SETUP: begin
        if (good_lost) begin
          next.sel      = '0;
          next.d1       = '0;
          next.d0       = '0;
          next.state    = IDLE;
          next_ready    = 1'b1;
          next_response = 1'b1;
          next_error    = 1'b1;
        end else begin
          next.set   = pulse.set;
          next.clr   = pulse.clr;
          next.state = PULSE;

          // Take the next load command during the strobe of this word's last pulse
          if (last && continues) next_ready = 1'b1;
        end
      end

      // Column data stays until the strobe has fallen, then moves to the next pulse
      PULSE: begin
        next.set = 1'b0;
        next.clr = 1'b0;
        if (!good_lost && !last) begin
          next.step  = now.step + 2'd1;
          next.sel   = pulse.sel;
          next.d1    = pulse.d1;
          next.d0    = pulse.d0;
          next.state = SETUP;
        end else begin
          next.sel      = '0;
          next.d1       = '0;
          next.d0       = '0;
          next.state    = IDLE;
          next_ready    = 1'b1;
          next_response = 1'b1;
          next_error    = good_lost;

          // Go on with the next word, or reject a command taken with this strobe
          if (continues && !good_lost) next.state = LOAD_WAIT;
          if (accept) begin
            next_ready = 1'b0;
            if (continues && !good_lost && next_word)
              next = start_command(next, cmd_op, cmd_addr, cmd_key, cmd_mask,
                                   first_loaded, first);
            else
              next.state = REJECT;
          end
        end
      end

      // Wait for the next word with ACT low; anything else ends the load
      LOAD_WAIT: begin
        if (accept) begin
          if (good_ok && next_word) begin
            next_ready = 1'b0;
            next = start_command(next, cmd_op, cmd_addr, cmd_key, cmd_mask,
                                 first_loaded, first);
          end else begin
            next.state    = IDLE;
            next_response = 1'b1;
            next_error    = 1'b1;
          end
        end else if (good_lost) begin
          next.state = IDLE;
        end
      end

      // Answer the command that arrived as a load ended
      REJECT: begin
        next.state    = IDLE;
        next_ready    = 1'b1;
        next_response = 1'b1;
        next_error    = 1'b1;
      end

      default: begin
        next.state = IDLE;
        next_ready = 1'b1;
      end
    endcase

    // Search result, cleared by every other response
    if (next_response) begin
      next.hit   = searched && !next_error && first_hit;
      next.index = (searched && !next_error) ? first_index : 3'd0;
      next.match = (searched && !next_error) ? core_match : '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      now       <= '0;
      now.count <= COUNT_BITS'(WAIT_START);
    end else begin
      now <= next;
    end
  end

  assign resp_hit   = now.hit;
  assign resp_index = now.index;
  assign resp_match = now.match;
  assign core_act   = now.act;
  assign core_srch  = now.srch;
  assign core_set   = now.set;
  assign core_clr   = now.clr;
  assign core_sel   = now.sel;
  assign core_d1    = now.d1;
  assign core_d0    = now.d0;

endmodule
