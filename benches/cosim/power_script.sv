// Powercycle bench host sequencer
`timescale 1ns/1ps

// Every register starts from its declaration, because nothing resets the host
// while the controller goes through its power-on resets.
module power_script
  import nvtcam_pkg::*;
#(
  parameter int WAKE_CYCLES = 12,
  parameter int SETTLE_CYCLES = 4,
  parameter int RAMP_CYCLES = 100,
  parameter int CUT_CYCLES = 2
) (
  input  logic             clk,
  input  logic             por,
  input  logic             supply_high,

  output logic             cmd_valid = 1'b0,
  input  logic             cmd_ready,
  output logic [2:0]       cmd_op = '0,
  output logic [2:0]       cmd_addr = '0,
  output logic [BITS-1:0]  cmd_key = '0,
  output logic [BITS-1:0]  cmd_mask = '0,

  input  logic             resp_valid,
  input  logic [WORDS-1:0] resp_match,
  input  logic             resp_error,

  output logic             power = 1'b0,
  output logic             cut = 1'b0,
  output logic             dip = 1'b0,
  output logic             done = 1'b0,
  output logic             mark = 1'b0,
  output logic [3:0]       rounds = '0,
  output logic [3:0]       bad_words = '0,
  output logic [7:0]       response_errors = '0
);

  `include "power_pattern.svh"

  typedef enum logic [3:0] {
    POWER_UP,
    WAKE,
    TRAIN,
    CHECK,
    WRITE,
    CUT,
    DIP,
    MARK,
    DONE
  } kind_t;

  typedef enum logic [1:0] {
    WORD_OLD,
    WORD_NEW,
    WORD_UNKNOWN
  } word_state_t;

  typedef struct packed {
    kind_t      kind;
    logic [1:0] key;
    logic [1:0] pulse;
    logic [7:0] cycles;
  } step_t;

  typedef struct packed {
    logic [2:0]      op;
    logic [2:0]      addr;
    logic [BITS-1:0] key;
    logic [BITS-1:0] mask;
  } command_t;

  logic [7:0]       index = '0;
  logic [7:0]       count = '0;
  logic             accepted = 1'b0;
  word_state_t      word_state = WORD_OLD;
  step_t            step;
  logic             accept;
  logic [WORDS-1:0] expected;
  logic             new_hit;
  logic             others_wrong;

  // Value and care mask of a ternary string
  function automatic logic [2*BITS-1:0] ternary(input string text);
    logic [BITS-1:0] value;
    logic [BITS-1:0] care;
    int              position;
    value = '0;
    care = '0;
    position = BITS - 1;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] != "_" && position >= 0) begin
        value[position] = (text[i] == "1");
        care[position]  = (text[i] != "X");
        position--;
      end
    end
    return {value, care};
  endfunction

  function automatic logic hits(input string rule, input logic [BITS-1:0] key,
                                input logic [BITS-1:0] mask);
    logic [BITS-1:0] value;
    logic [BITS-1:0] care;
    {value, care} = ternary(rule);
    return ((value ^ key) & care & mask) == '0;
  endfunction

  // Match vector of the start pattern for a check key
  function automatic logic [WORDS-1:0] check_expected(input logic [1:0] which);
    logic [WORDS-1:0] result;
    logic [BITS-1:0]  key;
    logic [BITS-1:0]  mask;
    {key, mask} = ternary(power_key(int'(which)));
    for (int word = 0; word < WORDS; word++)
      result[word] = hits(power_table(word), key, mask);
    return result;
  endfunction

  function automatic logic check_new_hit(input logic [1:0] which);
    logic [BITS-1:0] key;
    logic [BITS-1:0] mask;
    {key, mask} = ternary(power_key(int'(which)));
    return hits(power_rule(), key, mask);
  endfunction

  // Sequence: power-up and the search train through the ramp, four cuts, the dip
  // and a complete rewrite, each round ended by a mark and all but the first by a check
  function automatic step_t step_at(input int position);
    step_t result;
    result = '0;
    result.cycles = 8'(WAKE_CYCLES);
    case (position)
      0:  result.kind = POWER_UP;
      1:  result = '{WAKE, 2'd0, 2'd0, 8'd0};
      2:  result.kind = TRAIN;
      3:  result.kind = WAKE;
      4:  result.kind = MARK;
      // The first cut can only leave the old rule or an invalid word, so its check uses key 1
      5:  result = '{CUT, 2'd0, 2'd0, 8'd0};
      6:  result.kind = WAKE;
      7:  result = '{CHECK, 2'd1, 2'd0, 8'd0};
      8:  result.kind = MARK;
      9:  result = '{CUT, 2'd0, 2'd1, 8'd0};
      10: result.kind = WAKE;
      11: result = '{CHECK, 2'd0, 2'd0, 8'd0};
      12: result.kind = MARK;
      13: result = '{CUT, 2'd0, 2'd2, 8'd0};
      14: result.kind = WAKE;
      15: result = '{CHECK, 2'd0, 2'd0, 8'd0};
      16: result.kind = MARK;
      17: result = '{CUT, 2'd0, 2'd3, 8'd0};
      18: result.kind = WAKE;
      19: result = '{CHECK, 2'd0, 2'd0, 8'd0};
      20: result.kind = MARK;
      21: result = '{DIP, 2'd0, 2'd2, 8'd0};
      22: result = '{WAKE, 2'd0, 2'd0, 8'(SETTLE_CYCLES)};
      23: result = '{CHECK, 2'd0, 2'd0, 8'd0};
      24: result.kind = MARK;
      25: result.kind = WRITE;
      26: result = '{CHECK, 2'd3, 2'd0, 8'd0};
      27: result = '{CHECK, 2'd0, 2'd0, 8'd0};
      28: result.kind = MARK;
      default: result.kind = DONE;
    endcase
    return result;
  endfunction

  function automatic command_t command_of(input step_t which);
    command_t          result;
    logic [2*BITS-1:0] rule;
    result = '0;
    case (which.kind)
      TRAIN: begin
        result.op   = OP_SEARCH;
        result.key  = '1;
        result.mask = '1;
      end
      CHECK: begin
        rule        = ternary(power_key(int'(which.key)));
        result.op   = OP_SEARCH;
        result.key  = rule[2*BITS-1:BITS];
        result.mask = rule[BITS-1:0];
      end
      WRITE, CUT, DIP: begin
        rule        = ternary(power_rule());
        result.op   = OP_WRITE;
        result.addr = 3'(POWER_WORD);
        result.key  = rule[2*BITS-1:BITS];
        result.mask = rule[BITS-1:0];
      end
      default: result = '0;
    endcase
    return result;
  endfunction

  function automatic logic is_command(input step_t which);
    return which.kind == CHECK || which.kind == WRITE || which.kind == CUT || which.kind == DIP;
  endfunction

  assign step   = step_at(int'(index));
  assign accept = cmd_valid && cmd_ready;

  // Expected response of the check being answered
  assign expected = check_expected(step.key);
  assign new_hit  = check_new_hit(step.key);
  assign others_wrong = ((resp_match ^ expected) & ~(WORDS'(1) << POWER_WORD)) != '0;

  // Move to the next step and present its command at once
  task automatic advance();
    step_t next_step;
    next_step = step_at(int'(index) + 1);
    index     <= index + 8'd1;
    count     <= '0;
    accepted  <= 1'b0;
    cmd_valid <= is_command(next_step);
    {cmd_op, cmd_addr, cmd_key, cmd_mask} <= command_of(next_step);
  endtask

  task automatic count_error();
    if (response_errors != 8'hff) response_errors <= response_errors + 8'd1;
  endtask

  always_ff @(posedge clk) begin
    if (count != 8'hff) count <= count + 8'd1;

    case (step.kind)
      POWER_UP: begin
        power <= 1'b1;
        advance();
      end

      // Wait for the controller and the footer after a power-up, or for GOOD after a dip
      WAKE: begin
        if (count >= step.cycles && cmd_ready) advance();
      end

      // Search with every key bit 1 while VDD ramps down at 1 V/us. The train
      // starts once VDD is below the operating range (supply_high low), because
      // each search costs the simulator much more than the idle ramp. Below the
      // power-on reset level nothing in the macro can act, so VDD is then cut to
      // zero and restored instead of ramping on.
      TRAIN: begin
        if (!accepted) begin
          if (count == '0) power <= 1'b0;
          {cmd_op, cmd_addr, cmd_key, cmd_mask} <= command_of(step);
          cmd_valid <= count != '0 && !supply_high;
          if (por || count >= 8'(RAMP_CYCLES)) begin
            cmd_valid <= 1'b0;
            cut       <= 1'b1;
            accepted  <= 1'b1;
            count     <= 8'd1;
          end
        end else begin
          if (count == 8'(CUT_CYCLES)) power <= 1'b1;
          if (count == 8'(CUT_CYCLES + 2)) begin
            cut <= 1'b0;
            advance();
          end
        end
      end

      CHECK: begin
        if (!accepted) begin
          if (accept) begin
            cmd_valid <= 1'b0;
            accepted  <= 1'b1;
          end
        end else if (resp_valid) begin
          // Judge the word under test apart from the others, so a wrong vector
          // elsewhere does not hide it
          if (resp_error || others_wrong ||
              (!resp_error && (expected[POWER_WORD] || new_hit) &&
               ((word_state == WORD_OLD && resp_match[POWER_WORD] != expected[POWER_WORD]) ||
                (word_state == WORD_NEW && resp_match[POWER_WORD] != new_hit))))
            count_error();
          if (!resp_error && !expected[POWER_WORD] && !new_hit && resp_match[POWER_WORD] &&
              bad_words != 4'hf)
            bad_words <= bad_words + 4'd1;
          advance();
        end
      end

      WRITE: begin
        if (!accepted) begin
          if (accept) begin
            cmd_valid <= 1'b0;
            accepted  <= 1'b1;
          end
        end else if (resp_valid) begin
          if (resp_error) begin
            count_error();
            word_state <= WORD_UNKNOWN;
          end else begin
            word_state <= WORD_NEW;
          end
          advance();
        end
      end

      // Pulse k is high from edge 2k + 1 to edge 2k + 2 after the accepting edge,
      // and VDD starts to fall with it
      CUT: begin
        if (!accepted) begin
          if (accept) begin
            cmd_valid <= 1'b0;
            accepted  <= 1'b1;
            count     <= 8'd1;
          end
        end else begin
          if (count == 8'(2 * step.pulse + 1)) cut <= 1'b1;
          if (count == 8'(2 * step.pulse + 1 + CUT_CYCLES)) begin
            cut        <= 1'b0;
            word_state <= WORD_UNKNOWN;
            advance();
          end
        end
      end

      // The dip covers one pulse and has recovered before the next one is due
      DIP: begin
        if (!accepted) begin
          if (accept) begin
            cmd_valid <= 1'b0;
            accepted  <= 1'b1;
            count     <= 8'd1;
          end
        end else begin
          if (count == 8'(2 * step.pulse + 1)) dip <= 1'b1;
          if (count == 8'(2 * step.pulse + 2)) dip <= 1'b0;
          if (resp_valid) begin
            // The write must end with an error, and not before the dip
            if (!resp_error || count <= 8'(2 * step.pulse + 2)) count_error();
            dip        <= 1'b0;
            word_state <= WORD_UNKNOWN;
            advance();
          end
        end
      end

      MARK: begin
        mark   <= !mark;
        rounds <= rounds + 4'd1;
        advance();
      end

      default: done <= 1'b1;
    endcase
  end

endmodule
