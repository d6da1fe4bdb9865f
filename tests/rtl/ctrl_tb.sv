// Controller self-checking testbench
`timescale 1ns/1ps

module ctrl_tb;

  import nvtcam_pkg::*;

  localparam int SETTLE_CYCLES = 16;
  localparam int WAIT_LIMIT = 100;
  localparam int LOG_SIZE = 512;
  localparam int FACTORY = 0;
  localparam int INVALID = 1;
  localparam int VALID = 2;

  typedef struct packed {
    logic               set;
    logic [WORDS-1:0]   sel;
    logic [COLUMNS-1:0] d1;
    logic [COLUMNS-1:0] d0;
  } pulse_t;

  // Stimulus and wiring
  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               good = 1'b1;
  logic               inputs_unknown = 1'b1;
  logic               cmd_valid_drive = 1'b0;
  logic [2:0]         cmd_op_drive = '0;
  logic [2:0]         cmd_addr_drive = '0;
  logic [BITS-1:0]    cmd_key_drive = '0;
  logic [BITS-1:0]    cmd_mask_drive = '0;

  logic               cmd_valid;
  logic [2:0]         cmd_op;
  logic [2:0]         cmd_addr;
  logic [BITS-1:0]    cmd_key;
  logic [BITS-1:0]    cmd_mask;
  logic               core_good;
  logic [WORDS-1:0]   core_match;
  logic [WORDS-1:0]   model_match;

  logic               cmd_ready;
  logic               resp_valid;
  logic               resp_hit;
  logic [2:0]         resp_index;
  logic [WORDS-1:0]   resp_match;
  logic               resp_error;
  logic               core_sleep;
  logic               core_act;
  logic               core_srch;
  logic               core_set;
  logic               core_clr;
  logic [WORDS-1:0]   core_sel;
  logic [COLUMNS-1:0] core_d1;
  logic [COLUMNS-1:0] core_d0;

  always #5 clk = ~clk;

  // Inputs are unknown until the reset has been applied
  assign cmd_valid  = inputs_unknown ? 1'bx : cmd_valid_drive;
  assign cmd_op     = inputs_unknown ? 'x : cmd_op_drive;
  assign cmd_addr   = inputs_unknown ? 'x : cmd_addr_drive;
  assign cmd_key    = inputs_unknown ? 'x : cmd_key_drive;
  assign cmd_mask   = inputs_unknown ? 'x : cmd_mask_drive;
  assign core_good  = inputs_unknown ? 1'bx : good;
  assign core_match = inputs_unknown ? 'x : model_match;

  nvtcam_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .cmd_valid  (cmd_valid),
    .cmd_ready  (cmd_ready),
    .cmd_op     (cmd_op),
    .cmd_addr   (cmd_addr),
    .cmd_key    (cmd_key),
    .cmd_mask   (cmd_mask),
    .resp_valid (resp_valid),
    .resp_hit   (resp_hit),
    .resp_index (resp_index),
    .resp_match (resp_match),
    .resp_error (resp_error),
    .core_sleep (core_sleep),
    .core_act   (core_act),
    .core_srch  (core_srch),
    .core_set   (core_set),
    .core_clr   (core_clr),
    .core_sel   (core_sel),
    .core_d1    (core_d1),
    .core_d0    (core_d0),
    .core_match (core_match),
    .core_good  (core_good)
  );

  core_model #(.WORDS(WORDS), .COLUMNS(COLUMNS)) core (
    .clk   (clk),
    .good  (good),
    .sleep (core_sleep),
    .act   (core_act),
    .srch  (core_srch),
    .set   (core_set),
    .clr   (core_clr),
    .sel   (core_sel),
    .d1    (core_d1),
    .d0    (core_d0),
    .match (model_match)
  );

  // Results
  int          failures = 0;
  int          unknown_outputs = 0;
  logic [14:0] unknown_seen = '0;
  int          cycle = 0;
  logic        checking = 1'b0;
  logic        x_checking = 1'b0;

  task automatic fail(input string text);
    failures++;
    $display("ctrl_tb: FAIL at cycle %0d: %s", cycle, text);
  endtask

  always @(posedge clk) cycle <= cycle + 1;

  // Record unknown outputs by port
  task automatic check_unknown();
    logic [14:0] now;
    now = {$isunknown(cmd_ready), $isunknown(resp_valid), $isunknown(resp_hit),
           $isunknown(resp_index), $isunknown(resp_match), $isunknown(resp_error),
           $isunknown(core_sleep), $isunknown(core_act), $isunknown(core_srch),
           $isunknown(core_set), $isunknown(core_clr), $isunknown(core_sel),
           $isunknown(core_d1), $isunknown(core_d0), 1'b0};
    if ((now & ~unknown_seen) != '0)
      $display("ctrl_tb: FAIL at cycle %0d: unknown output, mask %b", cycle, now);
    unknown_seen = unknown_seen | now;
  endtask

  always @(negedge clk) if (x_checking) check_unknown();

  // Core port rules, checked on the values of the cycle that just ended
  logic               prev_act = 1'b0;
  logic               prev_srch = 1'b0;
  logic               prev_strobe = 1'b0;
  logic [WORDS-1:0]   prev_sel = '0;
  logic [COLUMNS-1:0] prev_d1 = '0;
  logic [COLUMNS-1:0] prev_d0 = '0;
  int                 pulses = 0;
  pulse_t             pulse_log [LOG_SIZE];
  int                 pulse_cycle [LOG_SIZE];
  int                 searches = 0;
  int                 sleep_fall_cycle = 0;
  int                 act_rise_cycle = 0;

  always @(posedge clk) begin
    if (checking) begin
      if (core_set && core_clr) fail("SET and CLR high together");
      if ((core_set || core_clr) && core_act) fail("write pulse with ACT high");
      if ((core_set || core_clr) && $countones(core_sel) != 1) fail("SEL not one-hot in a pulse");
      if (core_set && core_d0 != '0) fail("D0 not zero in a SET");
      if ((core_set || core_clr) && (core_d1 & core_d0) != '0) fail("D1 and D0 both high in a pulse");
      if ((core_set || core_clr) && prev_strobe) fail("pulse without an idle cycle before it");
      if ((core_set || core_clr) && (prev_act || prev_sel != core_sel ||
                                     prev_d1 != core_d1 || prev_d0 != core_d0))
        fail("pulse without a setup cycle of ACT low and stable data");
      if (core_act && !prev_act && prev_strobe) fail("ACT raised as a pulse ends");
      if (core_srch && prev_srch) fail("SRCH high for more than one cycle");
      if (core_srch && !prev_srch && !(prev_act && core_act)) fail("SRCH without a precharge cycle");
      if (core_srch && (core_set || core_clr)) fail("SRCH during a write pulse");
      if (core_sleep && (core_act || core_srch || core_set || core_clr)) fail("core driven in sleep");
      if (core_srch) searches++;

      if ((core_set || core_clr) && pulses < LOG_SIZE) begin
        pulse_log[pulses]   = {core_set, core_sel, core_d1, core_d0};
        pulse_cycle[pulses] = cycle;
        pulses++;
      end
    end
    prev_act    = core_act;
    prev_srch   = core_srch;
    prev_strobe = core_set || core_clr;
    prev_sel    = core_sel;
    prev_d1     = core_d1;
    prev_d0     = core_d0;
  end

  // Log accepted commands and responses
  int         accepts = 0;
  int         accept_cycle [LOG_SIZE];
  int         responses = 0;
  int         response_cycle [LOG_SIZE];
  logic [12:0] response_log [LOG_SIZE];

  always @(posedge clk) begin
    if (cmd_valid === 1'b1 && cmd_ready === 1'b1 && accepts < LOG_SIZE) begin
      accept_cycle[accepts] = cycle;
      accepts++;
    end
  end

  logic sleep_seen = 1'b0;
  logic act_seen = 1'b0;

  always @(negedge clk) begin
    if (!core_sleep && sleep_seen) sleep_fall_cycle = cycle;
    if (core_act && !act_seen) act_rise_cycle = cycle;
    sleep_seen = core_sleep;
    act_seen   = core_act;
    if (resp_valid === 1'b1 && responses < LOG_SIZE) begin
      response_log[responses]   = {resp_error, resp_hit, resp_index, resp_match};
      response_cycle[responses] = cycle;
      responses++;
    end
  end

  // Reference contents of the array
  int              golden_state [WORDS];
  logic [BITS-1:0] golden_value [WORDS];
  logic [BITS-1:0] golden_care [WORDS];

  function automatic logic [WORDS-1:0] golden_match(input logic [BITS-1:0] key,
                                                    input logic [BITS-1:0] mask);
    logic [WORDS-1:0] result;
    for (int word = 0; word < WORDS; word++) begin
      case (golden_state[word])
        FACTORY: result[word] = 1'b1;
        VALID:   result[word] = ((golden_value[word] ^ key) & golden_care[word] & mask) == '0;
        default: result[word] = 1'b0;
      endcase
    end
    return result;
  endfunction

  function automatic logic [2:0] lowest(input logic [WORDS-1:0] match);
    for (int word = 0; word < WORDS; word++)
      if (match[word]) return 3'(word);
    return 3'd0;
  endfunction

  // Pulses each command must produce, in order
  function automatic pulse_t expected_pulse(input op_t op, input logic [2:0] addr,
                                            input logic [BITS-1:0] key,
                                            input logic [BITS-1:0] mask, input int index);
    logic [WORDS-1:0]   sel;
    logic [COLUMNS-1:0] valid;
    sel = WORDS'(1) << addr;
    valid = COLUMNS'(1) << VALID_COLUMN;
    case (op)
      OP_INIT: begin
        if (index == 0) return {1'b1, sel, valid, 17'd0};
        else            return {1'b0, sel, 17'd0, valid};
      end
      OP_INVALIDATE: return {1'b0, sel, 17'd0, valid};
      default: begin
        case (index)
          0:       return {1'b0, sel, 17'd0, valid};
          1:       return {1'b1, sel, {1'b0, 16'hffff}, 17'd0};
          2:       return {1'b0, sel, {1'b0, key & mask}, {1'b0, ~key & mask}};
          default: return {1'b1, sel, valid, 17'd0};
        endcase
      end
    endcase
  endfunction

  function automatic int pulse_total(input op_t op);
    case (op)
      OP_WRITE: return 4;
      OP_INIT:  return 2;
      OP_INVALIDATE: return 1;
      default:  return 0;
    endcase
  endfunction

  // Present one command and wait until it is accepted
  task automatic send(input op_t op, input logic [2:0] addr,
                      input logic [BITS-1:0] key, input logic [BITS-1:0] mask);
    int accepted_before;
    int waited;
    accepted_before = accepts;
    @(negedge clk);
    cmd_valid_drive = 1'b1;
    cmd_op_drive    = op;
    cmd_addr_drive  = addr;
    cmd_key_drive   = key;
    cmd_mask_drive  = mask;
    waited = 0;
    while (accepts == accepted_before && waited < WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    cmd_valid_drive = 1'b0;
    if (accepts == accepted_before) fail($sformatf("command %0d never accepted", op));
  endtask

  // Run one command to its response; the response's log index is returned
  task automatic run(input op_t op, input logic [2:0] addr, input logic [BITS-1:0] key,
                     input logic [BITS-1:0] mask, output int slot);
    int waited;
    slot = responses;
    send(op, addr, key, mask);
    waited = 0;
    while (responses == slot && waited < WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    if (responses == slot) begin
      fail($sformatf("command %0d got no response", op));
      slot = -1;
    end
  endtask

  task automatic expect_error(input op_t op, input string label);
    int slot;
    int pulses_before;
    logic sleep_before;
    pulses_before = pulses;
    sleep_before = core_sleep;
    run(op, 3'd2, 16'h1234, 16'hffff, slot);
    if (slot >= 0 && !response_log[slot][12]) fail({label, ": no error response"});
    if (pulses != pulses_before) fail({label, ": write pulses after an error"});
    if (core_sleep != sleep_before) fail({label, ": sleep state changed"});
  endtask

  task automatic search(input logic [BITS-1:0] key, input logic [BITS-1:0] mask,
                        input string label);
    int slot;
    logic [WORDS-1:0] expected;
    expected = golden_match(key, mask);
    run(OP_SEARCH, 3'd0, key, mask, slot);
    if (slot < 0) return;
    if (response_log[slot] !== {1'b0, |expected, lowest(expected), expected})
      fail($sformatf("%s: response %b, expected match %b", label, response_log[slot], expected));
  endtask

  // Write commands with their pulse order and data
  task automatic write_word(input op_t op, input logic [2:0] addr, input logic [BITS-1:0] key,
                         input logic [BITS-1:0] mask);
    int slot;
    int first;
    first = pulses;
    run(op, addr, key, mask, slot);
    if (slot < 0) return;
    if (response_log[slot][12]) fail($sformatf("command %0d on word %0d: error response", op, addr));
    if (pulses - first != pulse_total(op))
      fail($sformatf("command %0d on word %0d: %0d pulses", op, addr, pulses - first));
    for (int index = 0; index < pulse_total(op) && first + index < pulses; index++) begin
      if (pulse_log[first + index] !== expected_pulse(op, addr, key, mask, index))
        fail($sformatf("command %0d on word %0d: pulse %0d is %h", op, addr, index,
                       pulse_log[first + index]));
      if (index > 0 && pulse_cycle[first + index] - pulse_cycle[first + index - 1] != 2)
        fail($sformatf("command %0d on word %0d: pulse %0d not two cycles after the last",
                       op, addr, index));
    end
    case (op)
      OP_WRITE: begin
        golden_state[addr] = VALID;
        golden_value[addr] = key;
        golden_care[addr]  = mask;
      end
      default: golden_state[addr] = INVALID;
    endcase
  endtask

  task automatic idle(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Self-test of the reference model, so that a broken bench cannot pass
  task automatic self_test();
    for (int word = 0; word < WORDS; word++) golden_state[word] = VALID;
    for (int word = 0; word < WORDS; word++) begin
      golden_value[word] = 16'h0f00 | 16'(word);
      golden_care[word]  = 16'hffff;
    end
    golden_care[5] = 16'hfff8;
    if (golden_match(16'h0f05, 16'hffff) !== 8'b0010_0000 ||
        golden_match(16'h0f04, 16'hffff) !== 8'b0011_0000 ||
        golden_match(16'h0f04, 16'h0000) !== 8'hff ||
        lowest(8'b0011_0000) !== 3'd4)
      $fatal(1, "ctrl_tb: reference model self-test failed");
    if (expected_pulse(OP_WRITE, 3'd3, 16'h00f0, 16'h0ff0, 2) !==
        {1'b0, 8'b0000_1000, 17'h000f0, 17'h00f00})
      $fatal(1, "ctrl_tb: expected pulse self-test failed");
    for (int word = 0; word < WORDS; word++) golden_state[word] = FACTORY;
  endtask

  // Command streams with cmd_valid held, each command in the first cycle it is allowed
  localparam int STREAM_SIZE = 16;

  op_t             stream_op [STREAM_SIZE];
  logic [2:0]      stream_addr [STREAM_SIZE];
  logic [BITS-1:0] stream_key [STREAM_SIZE];
  logic [BITS-1:0] stream_mask [STREAM_SIZE];
  logic [12:0]     stream_expected [STREAM_SIZE];
  int              stream_length = 0;
  int              stream_accept = 0;

  task automatic stream_add(input op_t op, input logic [2:0] addr,
                            input logic [BITS-1:0] key, input logic [BITS-1:0] mask);
    logic [WORDS-1:0] expected;
    stream_op[stream_length]   = op;
    stream_addr[stream_length] = addr;
    stream_key[stream_length]  = key;
    stream_mask[stream_length] = mask;
    expected = golden_match(key, mask);
    if (op == OP_SEARCH) stream_expected[stream_length] = {1'b0, |expected, lowest(expected), expected};
    else                 stream_expected[stream_length] = '0;
    if (op == OP_WRITE) begin
      golden_state[addr] = VALID;
      golden_value[addr] = key;
      golden_care[addr]  = mask;
    end else if (op == OP_INIT || op == OP_INVALIDATE) begin
      golden_state[addr] = INVALID;
    end
    stream_length++;
  endtask

  task automatic stream_run(input string label);
    int first_response;
    int waited;
    stream_accept = accepts;
    first_response = responses;
    @(negedge clk);
    for (int index = 0; index < stream_length; index++) begin
      cmd_valid_drive = 1'b1;
      cmd_op_drive    = stream_op[index];
      cmd_addr_drive  = stream_addr[index];
      cmd_key_drive   = stream_key[index];
      cmd_mask_drive  = stream_mask[index];
      waited = 0;
      while (accepts == stream_accept + index && waited < WAIT_LIMIT) begin
        @(negedge clk);
        waited++;
      end
    end
    cmd_valid_drive = 1'b0;
    waited = 0;
    while (responses - first_response < stream_length && waited < WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    if (accepts - stream_accept != stream_length || responses - first_response != stream_length) begin
      fail({label, ": commands lost"});
    end else begin
      for (int index = 0; index < stream_length; index++)
        if (response_log[first_response + index] !== stream_expected[index])
          fail($sformatf("%s: command %0d answered %b, expected %b", label, index,
                         response_log[first_response + index], stream_expected[index]));
    end
    stream_length = 0;
  endtask

  logic [BITS-1:0] rule_value [WORDS];
  logic [BITS-1:0] rule_care [WORDS];

  initial begin
    int slot;
    int first;
    int act_high_count;

    rule_value = '{16'ha5c3, 16'h5a3c, 16'hf00f, 16'h0ff0, 16'hcccc, 16'h00aa, 16'ha5c2, 16'h6969};
    rule_care  = '{16'hffff, 16'hffff, 16'hff0f, 16'hff0f, 16'hfff0, 16'h00ff, 16'hfffe, 16'hf7fb};

    self_test();

    // Reset with every input unknown
    $display("ctrl_tb: reset with unknown inputs");
    #1 rst_n = 1'b0;
    x_checking = 1'b1;
    #0.5 check_unknown();
    repeat (3) @(negedge clk);
    inputs_unknown = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    checking = 1'b1;

    // Factory state reads as a match, after the precharge that follows reset
    $display("ctrl_tb: first search after reset");
    stream_add(OP_SEARCH, 3'd0, 16'h0000, 16'hffff);
    stream_run("first search after reset");

    $display("ctrl_tb: init every word");
    for (int word = 0; word < WORDS; word++) write_word(OP_INIT, 3'(word), 16'h0000, 16'h0000);
    search(16'h0000, 16'h0000, "after init");

    $display("ctrl_tb: search in the first cycle after a write");
    stream_add(OP_WRITE, 3'd0, rule_value[0], rule_care[0]);
    stream_add(OP_SEARCH, 3'd0, rule_value[0], 16'hffff);
    stream_add(OP_INVALIDATE, 3'd0, 16'h0000, 16'h0000);
    stream_add(OP_SEARCH, 3'd0, 16'h0000, 16'h0000);
    stream_add(OP_WRITE, 3'd1, 16'h0000, 16'h0000);
    stream_add(OP_WRITE, 3'd2, 16'h0000, 16'h0000);
    stream_add(OP_SEARCH, 3'd0, 16'hffff, 16'hffff);
    stream_add(OP_INIT, 3'd1, 16'h0000, 16'h0000);
    stream_add(OP_INIT, 3'd2, 16'h0000, 16'h0000);
    stream_add(OP_SEARCH, 3'd0, 16'h0000, 16'h0000);
    stream_run("search after a write");

    $display("ctrl_tb: write every word");
    for (int word = 0; word < WORDS; word++)
      write_word(OP_WRITE, 3'(word), rule_value[word], rule_care[word]);
    for (int word = 0; word < WORDS; word++) begin
      search(rule_value[word], 16'hffff, "exact key");
      search(rule_value[word] ^ 16'h0001, 16'hffff, "bit 0 flipped");
      search(rule_value[word] ^ 16'h8000, 16'hffff, "bit 15 flipped");
    end
    search(16'hf06f, 16'hffff, "through don't-cares");
    search(16'hf000, 16'hff00, "masked key");
    search(16'h0000, 16'h0000, "every key bit masked");

    $display("ctrl_tb: back-to-back searches");
    for (int word = 0; word < WORDS; word++) stream_add(OP_SEARCH, 3'd0, rule_value[word], 16'hffff);
    stream_run("back-to-back searches");
    for (int index = 1; index < WORDS; index++)
      if (accept_cycle[stream_accept + index] - accept_cycle[stream_accept + index - 1] != 2)
        fail("searches not accepted every two cycles");

    $display("ctrl_tb: overwrite and invalidate");
    write_word(OP_WRITE, 3'd3, 16'ha5c3, 16'h0000);
    search(16'h1234, 16'hffff, "rule of all don't-cares");
    write_word(OP_INVALIDATE, 3'd3, 16'h0000, 16'h0000);
    search(16'h1234, 16'hffff, "after invalidate");
    write_word(OP_WRITE, 3'd3, rule_value[3], rule_care[3]);
    search(rule_value[3], 16'hffff, "rewritten word");

    $display("ctrl_tb: unknown opcodes");
    expect_error(op_t'(3'd6), "opcode 6");
    expect_error(op_t'(3'd7), "opcode 7");

    $display("ctrl_tb: sleep and wake");
    run(OP_SLEEP, 3'd0, 16'h0000, 16'h0000, slot);
    if (slot >= 0 && response_log[slot][12]) fail("sleep: error response");
    if (!core_sleep) fail("sleep: core_sleep low");
    expect_error(OP_SEARCH, "search in sleep");
    expect_error(OP_WRITE, "write in sleep");
    expect_error(OP_INIT, "init in sleep");
    expect_error(OP_INVALIDATE, "invalidate in sleep");
    expect_error(OP_SLEEP, "sleep in sleep");
    run(OP_WAKE, 3'd0, 16'h0000, 16'h0000, slot);
    if (slot >= 0 && response_log[slot][12]) fail("wake: error response");
    if (act_rise_cycle - sleep_fall_cycle != SETTLE_CYCLES)
      fail($sformatf("wake: ACT rose %0d cycles after SLEEP fell", act_rise_cycle - sleep_fall_cycle));
    if (slot >= 0 && response_cycle[slot] != act_rise_cycle) fail("wake: response not with ACT");
    search(rule_value[0], 16'hffff, "first search after wake");

    $display("ctrl_tb: commands while GOOD is low");
    @(negedge clk) good = 1'b0;
    expect_error(OP_SEARCH, "search with GOOD low");
    expect_error(OP_WRITE, "write with GOOD low");
    expect_error(OP_SLEEP, "sleep with GOOD low");
    expect_error(OP_WAKE, "wake with GOOD low");
    if (core_act) fail("ACT high while GOOD is low");
    @(negedge clk) good = 1'b1;
    idle(3);
    search(rule_value[1], 16'hffff, "first search after GOOD returns");

    $display("ctrl_tb: GOOD low for three cycles after the second write pulse");
    first = pulses;
    act_high_count = 0;
    fork
      run(OP_WRITE, 3'd4, 16'h1111, 16'hffff, slot);
      begin
        while (pulses < first + 2) @(negedge clk);
        good = 1'b0;
        repeat (3) begin
          @(negedge clk);
          if (core_act) act_high_count++;
        end
        good = 1'b1;
      end
    join
    if (slot >= 0 && !response_log[slot][12]) fail("dip in write: no error response");
    if (pulses - first != 2) fail($sformatf("dip in write: %0d pulses instead of 2", pulses - first));
    if (act_high_count != 0 || core_act) fail("dip in write: ACT raised before the response");
    golden_state[4] = INVALID;
    idle(3);
    search(16'h0000, 16'h0000, "word left invalid by a dip");

    $display("ctrl_tb: GOOD glitch of 2 ns before the set-valid pulse");
    first = pulses;
    fork
      run(OP_WRITE, 3'd5, 16'h2222, 16'hffff, slot);
      begin
        while (pulses < first + 3) @(posedge clk);
        #3 good = 1'b0;
        #2 good = 1'b1;
      end
    join
    if (slot >= 0 && !response_log[slot][12]) fail("glitch in write: no error response");
    if (pulses - first != 3) fail($sformatf("glitch in write: %0d pulses instead of 3", pulses - first));
    golden_state[5] = INVALID;
    idle(3);
    search(16'h0000, 16'h0000, "word left invalid by a glitch");
    write_word(OP_WRITE, 3'd4, rule_value[4], rule_care[4]);
    write_word(OP_WRITE, 3'd5, rule_value[5], rule_care[5]);
    search(16'h0000, 16'h0000, "words rewritten after the dips");

    $display("ctrl_tb: GOOD lost during a search");
    fork
      run(OP_SEARCH, 3'd0, rule_value[2], 16'hffff, slot);
      begin
        @(posedge clk);
        while (core_srch !== 1'b1) @(negedge clk);
        #1 good = 1'b0;
      end
    join
    if (slot >= 0 && response_log[slot] !== 13'b1_0_000_00000000) fail("dip in search: no clean error");
    idle(2);
    if (core_act) fail("dip in search: ACT high while GOOD is low");
    good = 1'b1;
    idle(3);
    search(rule_value[2], 16'hffff, "search after the dip");

    $display("ctrl_tb: wake with GOOD low in sleep");
    run(OP_SLEEP, 3'd0, 16'h0000, 16'h0000, slot);
    good = 1'b0;
    run(OP_WAKE, 3'd0, 16'h0000, 16'h0000, slot);
    if (slot >= 0 && !response_log[slot][12]) fail("wake with GOOD low: no error response");
    if (core_sleep) fail("wake with GOOD low: core still asleep");
    if (core_act) fail("wake with GOOD low: ACT high");
    good = 1'b1;
    idle(3);
    search(rule_value[6], 16'hffff, "search after a late GOOD");

    $display("ctrl_tb: reset during a write");
    first = pulses;
    fork
      send(OP_WRITE, 3'd7, 16'h3333, 16'hffff);
      begin
        while (pulses < first + 2) @(negedge clk);
        #2 rst_n = 1'b0;
        #0.5;
        if ({cmd_ready, resp_valid, core_sleep, core_act, core_srch, core_set, core_clr} !== '0 ||
            core_sel !== '0 || core_d1 !== '0 || core_d0 !== '0)
          fail("outputs not at their reset values during reset");
      end
    join
    golden_state[7] = INVALID;
    @(negedge clk) rst_n = 1'b1;
    idle(4);
    search(16'h0000, 16'h0000, "after a reset in a write");

    checking = 1'b0;
    idle(2);
    if (searches == 0) $fatal(1, "ctrl_tb: no search reached the core");

    unknown_outputs = $countones(unknown_seen);
    $display("ctrl_tb: %0d commands, %0d responses, %0d write pulses, %0d searches",
             accepts, responses, pulses, searches);
    $display("logic.failures = %0d", failures);
    $display("logic.unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // Bound the run by cycles
  initial begin
    repeat (5000) @(posedge clk);
    failures++;
    $display("ctrl_tb: FAIL: cycle limit reached");
    $display("logic.failures = %0d", failures);
    $display("logic.unknown_outputs = %0d", $countones(unknown_seen));
    $finish(0);
  end

endmodule
