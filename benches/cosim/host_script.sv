// Macro bench host sequencer
`timescale 1ns/1ps

module host_script
  import nvtcam_pkg::*;
#(
  // Wake from sleep and search WAKE_KEYS keys, in place of the table load and every key
  parameter bit WAKE_RUN = 1'b0,
  parameter int WAKE_KEYS = 2,
  // Rewrite one word and invalidate another in the stored table, then search update_key()
  parameter bit UPDATE_RUN = 1'b0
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
  output logic [3:0]      command_errors,
  output logic [7:0]      responses
);

  `include "macro_pattern.svh"

  localparam int FIRST_SEARCH = WAKE_RUN ? 1 : UPDATE_RUN ? 2 : MACRO_RULES;
  localparam int COMMANDS = FIRST_SEARCH + (WAKE_RUN ? WAKE_KEYS : UPDATE_RUN ? UPDATE_KEYS : MACRO_KEYS);

  typedef struct packed {
    logic [2:0]      op;
    logic [2:0]      addr;
    logic [BITS-1:0] key;
    logic [BITS-1:0] mask;
  } command_t;

  logic [7:0] issued;
  logic [7:0] next_issued;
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

  // Command list: the table load, one command per word, or a wake, then the searches
  function automatic command_t command(input int index);
    command_t result;
    logic [2*BITS-1:0] rule;
    result = '0;
    if (WAKE_RUN && index == 0) begin
      result.op = OP_WAKE;
    end else if (UPDATE_RUN && index == 0) begin
      rule        = ternary(update_rule());
      result.op   = OP_WRITE;
      result.addr = 3'(UPDATE_WORD);
      result.key  = rule[2*BITS-1:BITS];
      result.mask = rule[BITS-1:0];
    end else if (UPDATE_RUN && index == 1) begin
      result.op   = OP_INVALIDATE;
      result.addr = 3'(INVALIDATE_WORD);
    end else if (index < FIRST_SEARCH) begin
      rule        = ternary(macro_rule(index));
      result.op   = (macro_rule(index) == "EMPTY") ? OP_LOAD_EMPTY : OP_LOAD;
      result.addr = 3'(index);
      result.key  = rule[2*BITS-1:BITS];
      result.mask = rule[BITS-1:0];
    end else begin
      rule        = ternary(UPDATE_RUN ? update_key(index - FIRST_SEARCH) : macro_key(index - FIRST_SEARCH));
      result.op   = OP_SEARCH;
      result.key  = rule[2*BITS-1:BITS];
      result.mask = rule[BITS-1:0];
    end
    return result;
  endfunction

  // Rule of each word once the commands have run; an invalid word reads as EMPTY
  function automatic string table_rule(input int word);
    if (UPDATE_RUN && word == UPDATE_WORD) return update_rule();
    if (UPDATE_RUN && word == INVALIDATE_WORD) return "EMPTY";
    return macro_rule(word);
  endfunction

  // Match vector that the pattern gives for one key
  function automatic logic [WORDS-1:0] expected_match(input logic [BITS-1:0] key,
                                                      input logic [BITS-1:0] mask);
    logic [WORDS-1:0]  result;
    logic [2*BITS-1:0] rule;
    for (int word = 0; word < WORDS; word++) begin
      rule = ternary(table_rule(word));
      result[word] = table_rule(word) != "EMPTY" &&
                     ((rule[2*BITS-1:BITS] ^ key) & rule[BITS-1:0] & mask) == '0;
    end
    return result;
  endfunction

  function automatic logic [2:0] lowest(input logic [WORDS-1:0] match);
    for (int word = 0; word < WORDS; word++)
      if (match[word]) return 3'(word);
    return 3'd0;
  endfunction

  // Issue commands back to back
  assign next_issued  = issued + 8'(cmd_valid && cmd_ready);
  assign next_command = command(int'(next_issued));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      issued    <= '0;
      cmd_valid <= 1'b0;
      cmd_op    <= '0;
      cmd_addr  <= '0;
      cmd_key   <= '0;
      cmd_mask  <= '0;
    end else begin
      issued    <= next_issued;
      cmd_valid <= int'(next_issued) < COMMANDS;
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
      command_errors <= '0;
      done           <= 1'b0;
    end else if (resp_valid && !done) begin
      response_count <= response_count + 8'd1;
      if (mismatch && search_errors != 8'hff) search_errors <= search_errors + 8'd1;
      if (answered.op != OP_SEARCH && resp_error && command_errors != 4'hf)
        command_errors <= command_errors + 4'd1;
      done <= int'(response_count) + 1 >= COMMANDS;
    end
  end

  // Report each response as it comes
  always @(posedge clk) begin
    if (rst_n && resp_valid && !done) begin
      if (answered.op == OP_SEARCH)
        $display("macro: %0.1f ns  search %s  match %b  expected %b  %s", $realtime,
                 UPDATE_RUN ? update_key(int'(response_count) - FIRST_SEARCH) :
                              macro_key(int'(response_count) - FIRST_SEARCH), resp_match, expected,
                 mismatch ? "wrong" : "right");
      else if (answered.op == OP_WAKE)
        $display("macro: %0.1f ns  wake  %s", $realtime, resp_error ? "error" : "done ");
      else if (answered.op == OP_WRITE)
        $display("macro: %0.1f ns  write word %0d  %s  %s", $realtime, answered.addr,
                 update_rule(), resp_error ? "error" : "done ");
      else if (answered.op == OP_INVALIDATE)
        $display("macro: %0.1f ns  invalidate word %0d  %s", $realtime, answered.addr,
                 resp_error ? "error" : "done ");
      else
        $display("macro: %0.1f ns  load word %0d  %s  %s", $realtime, answered.addr,
                 macro_rule(int'(response_count)), resp_error ? "error" : "done ");
      // Flush each line, because ngspice's output is a file or a pipe
      $fflush();
    end
  end

  assign responses = response_count;

endmodule
