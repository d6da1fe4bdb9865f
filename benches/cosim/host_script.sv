// Macro bench host sequencer
`timescale 1ns/1ps

module host_script
  import nvtcam_pkg::*;
#(
  parameter bit INIT_WORDS = 1'b1,
  parameter int SLEEP_CYCLES = 0
) (
  input  logic            clk,
  input  logic            rst_n,

  output logic            cmd_valid,
  input  logic            cmd_ready,
  output logic [2:0]      cmd_op,
  output logic [2:0]      cmd_addr,
  output logic [BITS-1:0] cmd_key,
  output logic [BITS-1:0] cmd_mask,

  input  logic            resp_valid,
  input  logic            resp_hit,
  input  logic [2:0]      resp_index,
  input  logic [WORDS-1:0] resp_match,
  input  logic            resp_error,

  output logic            done,
  output logic [7:0]      search_errors,
  output logic [7:0]      responses
);

  `include "macro_pattern.svh"

  localparam int INITS = INIT_WORDS ? MACRO_RULES : 0;
  localparam int FIRST_WRITE = INITS;
  localparam int SLEEP_INDEX = FIRST_WRITE + MACRO_RULES;
  localparam int FIRST_SEARCH = SLEEP_INDEX + 2;
  localparam int COMMANDS = FIRST_SEARCH + MACRO_KEYS;

  typedef struct packed {
    logic [2:0]      op;
    logic [2:0]      addr;
    logic [BITS-1:0] key;
    logic [BITS-1:0] mask;
  } command_t;

  logic [7:0] issued;
  logic [7:0] next_issued;
  logic [7:0] pause;
  logic [7:0] next_pause;
  logic [7:0] response_count;
  command_t   next_command;
  command_t   answered;
  logic [WORDS-1:0] expected;
  logic       mismatch;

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

  // Command list: init, write, sleep, wake, searches
  function automatic command_t command(input int index);
    command_t result;
    logic [2*BITS-1:0] rule;
    result = '0;
    if (index < FIRST_WRITE) begin
      result.op   = OP_INIT;
      result.addr = 3'(index);
    end else if (index < SLEEP_INDEX) begin
      rule        = ternary(macro_rule(index - FIRST_WRITE));
      result.op   = OP_WRITE;
      result.addr = 3'(index - FIRST_WRITE);
      result.key  = rule[2*BITS-1:BITS];
      result.mask = rule[BITS-1:0];
    end else if (index == SLEEP_INDEX) begin
      result.op = OP_SLEEP;
    end else if (index == SLEEP_INDEX + 1) begin
      result.op = OP_WAKE;
    end else begin
      rule        = ternary(macro_key(index - FIRST_SEARCH));
      result.op   = OP_SEARCH;
      result.key  = rule[2*BITS-1:BITS];
      result.mask = rule[BITS-1:0];
    end
    return result;
  endfunction

  // Match vector that the pattern gives for one key
  function automatic logic [WORDS-1:0] expected_match(input logic [BITS-1:0] key,
                                                      input logic [BITS-1:0] mask);
    logic [WORDS-1:0]  result;
    logic [2*BITS-1:0] rule;
    for (int word = 0; word < WORDS; word++) begin
      rule = ternary(macro_rule(word));
      result[word] = ((rule[2*BITS-1:BITS] ^ key) & rule[BITS-1:0] & mask) == '0;
    end
    return result;
  endfunction

  function automatic logic [2:0] lowest(input logic [WORDS-1:0] match);
    for (int word = 0; word < WORDS; word++)
      if (match[word]) return 3'(word);
    return 3'd0;
  endfunction

  // Issue commands back to back, with an optional stay in sleep
  assign next_issued  = issued + 8'(cmd_valid && cmd_ready);
  assign next_command = command(int'(next_issued));
  assign next_pause   = (cmd_valid && cmd_ready && cmd_op == OP_SLEEP) ? 8'(SLEEP_CYCLES) :
                        (pause != '0) ? pause - 8'd1 : '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      issued    <= '0;
      pause     <= '0;
      cmd_valid <= 1'b0;
      cmd_op    <= '0;
      cmd_addr  <= '0;
      cmd_key   <= '0;
      cmd_mask  <= '0;
    end else begin
      issued    <= next_issued;
      pause     <= next_pause;
      cmd_valid <= int'(next_issued) < COMMANDS && next_pause == '0;
      cmd_op    <= next_command.op;
      cmd_addr  <= next_command.addr;
      cmd_key   <= next_command.key;
      cmd_mask  <= next_command.mask;
    end
  end

  // Check each search response against the pattern
  assign answered = command(int'(response_count));
  assign expected = expected_match(answered.key, answered.mask);
  assign mismatch = answered.op == OP_SEARCH &&
                    (resp_error || resp_match != expected || resp_hit != |expected ||
                     (resp_hit && resp_index != lowest(expected)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      response_count <= '0;
      search_errors  <= '0;
      done           <= 1'b0;
    end else if (resp_valid && !done) begin
      response_count <= response_count + 8'd1;
      if (mismatch && search_errors != 8'hff) search_errors <= search_errors + 8'd1;
      done <= int'(response_count) + 1 >= COMMANDS;
    end
  end

  assign responses = response_count;

endmodule
