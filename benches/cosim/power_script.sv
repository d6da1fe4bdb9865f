// Powercycle bench host sequencer
`timescale 1ns/1ps

module power_script
  import nvtcam_pkg::*;
#(
  // Write the word under test with a supply cut in one pulse, in place of the search train
  parameter bit CUT_RUN = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             good,
  input  logic [1:0]       cut_pulse,

  output logic             cmd_valid,
  input  logic             cmd_ready,
  output logic [2:0]       cmd_op,
  output logic [2:0]       cmd_addr,
  output logic [BITS-1:0]  cmd_key,
  output logic [BITS-1:0]  cmd_mask,

  input  logic             resp_valid,
  input  logic             resp_hit,
  input  logic [2:0]       resp_index,
  input  logic [WORDS-1:0] resp_match,
  input  logic             resp_error,

  output logic             cut,
  output logic             done,
  output logic [3:0]       errors,
  output logic [3:0]       late,
  output logic [7:0]       searches
);

  `include "power_pattern.svh"

  typedef enum logic [2:0] {
    WRITE,
    CUTTING,
    SETTLE,
    CHECK,
    FINISHED
  } step_t;

  typedef struct packed {
    logic [2:0]      op;
    logic [2:0]      addr;
    logic [BITS-1:0] key;
    logic [BITS-1:0] mask;
  } command_t;

  step_t            step;
  logic [7:0]       count;
  logic             refused;
  logic             armed;
  logic             good_lost;
  logic             accepted;
  logic             write_answered;
  logic             cut_seen;
  logic             good_back;
  logic [WORDS-1:0] expected;
  logic             wrong;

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

  // Match vector of the stored table. Both check keys miss the old and the new rule of
  // the word under test, so it must miss whatever the cut left, or be invalid.
  function automatic logic [WORDS-1:0] expected_match(input logic [BITS-1:0] key,
                                                      input logic [BITS-1:0] mask);
    logic [WORDS-1:0]  result;
    logic [2*BITS-1:0] rule;
    for (int word = 0; word < WORDS; word++) begin
      rule = ternary(power_table(word));
      result[word] = ((rule[2*BITS-1:BITS] ^ key) & rule[BITS-1:0] & mask) == '0;
    end
    return result;
  endfunction

  function automatic logic [2:0] lowest(input logic [WORDS-1:0] match);
    for (int word = 0; word < WORDS; word++)
      if (match[word]) return 3'(word);
    return 3'd0;
  endfunction

  function automatic command_t search_of(input string text);
    command_t          result;
    logic [2*BITS-1:0] rule;
    rule        = ternary(text);
    result      = '0;
    result.op   = OP_SEARCH;
    result.key  = rule[2*BITS-1:BITS];
    result.mask = rule[BITS-1:0];
    return result;
  endfunction

  function automatic command_t write_of();
    command_t          result;
    logic [2*BITS-1:0] rule;
    rule        = ternary(power_rule());
    result      = '0;
    result.op   = OP_WRITE;
    result.addr = 3'(POWER_WORD);
    result.key  = rule[2*BITS-1:BITS];
    result.mask = rule[BITS-1:0];
    return result;
  endfunction

  // The first pulse can only leave the old rule or an invalid word, so its check
  // misses the old rule by one bit; the later ones miss the new rule by one bit
  function automatic int check_key(input logic [1:0] pulse);
    return pulse == 2'd0 ? 1 : 0;
  endfunction

  function automatic command_t check_of(input logic [1:0] pulse);
    return search_of(power_key(check_key(pulse)));
  endfunction

  // Judge a search response against the table. The command's key and mask stay
  // on the port until the next command is presented.
  assign expected = expected_match(cmd_key, cmd_mask);
  assign wrong    = resp_error || resp_match != expected || resp_hit != |expected ||
                    (resp_hit && resp_index != lowest(expected));

  // The pulse is high from edge 2k + 1 to edge 2k + 2 after the accepting edge
  assign good_back = write_answered && cut_seen && good;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= WRITE;
      count          <= '0;
      armed          <= 1'b0;
      good_lost      <= 1'b0;
      accepted       <= 1'b0;
      refused        <= 1'b0;
      write_answered <= 1'b0;
      cut_seen       <= 1'b0;
      cmd_valid      <= 1'b0;
      {cmd_op, cmd_addr, cmd_key, cmd_mask} <= '0;
      cut            <= 1'b0;
      done           <= 1'b0;
      errors         <= '0;
      late           <= '0;
      searches       <= '0;
    end else if (!CUT_RUN) begin
      // Search train, back to back, until the run ends; only searches answered
      // before GOOD fell are judged
      cmd_valid <= 1'b1;
      {cmd_op, cmd_addr, cmd_key, cmd_mask} <= search_of("1111_1111_1111_1111");
      if (good) armed <= 1'b1;
      if (resp_valid && good_lost) refused <= 1'b1;
      if (armed && !good) good_lost <= 1'b1;
      done <= good_lost;
      if (resp_valid && !good_lost) begin
        if (searches != 8'hff) searches <= searches + 8'd1;
        if (wrong && errors != 4'hf) errors <= errors + 4'd1;
      end
    end else begin
      if (count != 8'hff) count <= count + 8'd1;

      case (step)
        WRITE: begin
          cmd_valid <= 1'b1;
          {cmd_op, cmd_addr, cmd_key, cmd_mask} <= write_of();
          if (cmd_valid && cmd_ready) begin
            cmd_valid <= 1'b0;
            count     <= 8'd1;
            step      <= CUTTING;
          end
        end

        // Cut VDD with the pulse's strobe and restore it once GOOD has fallen
        CUTTING: begin
          if (count == 8'(2 * cut_pulse + 1) && !cut_seen) cut <= 1'b1;
          if (cut && !good) begin
            cut      <= 1'b0;
            cut_seen <= 1'b1;
          end
          if (resp_valid) begin
            write_answered <= 1'b1;
            if (!resp_error && late != 4'hf) late <= late + 4'd1;
          end
          if (good_back) step <= SETTLE;
        end

        // GOOD takes one more edge through the controller's synchronizer
        SETTLE: begin
          cmd_valid <= 1'b1;
          {cmd_op, cmd_addr, cmd_key, cmd_mask} <= check_of(cut_pulse);
          step <= CHECK;
        end

        CHECK: begin
          if (cmd_valid && cmd_ready) begin
            cmd_valid <= 1'b0;
            accepted  <= 1'b1;
          end
          if (accepted && resp_valid) begin
            if (searches != 8'hff) searches <= searches + 8'd1;
            if (wrong && errors != 4'hf) errors <= errors + 4'd1;
            step <= FINISHED;
          end
        end

        default: done <= 1'b1;
      endcase
    end
  end

  // Report each response as it comes
  always @(posedge clk) begin
    if (rst_n && resp_valid) begin
      if (!CUT_RUN && !good_lost)
        $display("power: %0.1f ns  search %b  match %b  expected %b  %s", $realtime, cmd_key,
                 resp_match, expected, wrong ? "wrong" : "right");
      else if (!CUT_RUN && !refused)
        $display("power: %0.1f ns  first search after GOOD fell  %s", $realtime,
                 resp_error ? "error" : "answered");
      else if (step == CUTTING)
        $display("power: %0.1f ns  write word %0d cut in pulse %0d  %s", $realtime, POWER_WORD, cut_pulse,
                 resp_error ? "aborted" : "completed");
      else if (step == CHECK && accepted)
        $display("power: %0.1f ns  check %s  match %b  expected %b  %s", $realtime,
                 power_key(check_key(cut_pulse)), resp_match, expected, wrong ? "wrong" : "right");
      $fflush();
    end
  end

endmodule
