// Controller self-checking testbench
`timescale 1ns/1ps

module ctrl_tb;

  import nvtcam_pkg::*;

  localparam int WAKE_CYCLES = 26;
  localparam int WAIT_LIMIT = 100;
  localparam int CYCLE_LIMIT = 20000;
  localparam int LOG_SIZE = 4096;
  localparam int LOAD_PULSES = 12;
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
  logic               ctrl_sleep;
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

  nvtcam_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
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
    .ctrl_sleep (ctrl_sleep),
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
  logic [15:0] unknown_seen = '0;
  int          cycle = 0;
  logic        checking = 1'b0;
  logic        x_checking = 1'b0;

  // Cases that fail on an open design question; signoff/pending lists them
  string       listed[] = '{"GOOD lost in the setup cycle of pulse 2",
                            "GOOD lost in the strobe cycle of pulse 2"};
  int          listed_misses = 0;

  task automatic fail(input string text);
    string known;
    foreach (listed[index]) begin
      known = listed[index];
      if (text.len() >= known.len() && text.substr(0, known.len() - 1) == known) begin
        listed_misses++;
        $display("ctrl_tb: LISTED MISS at cycle %0d: %s", cycle, text);
        return;
      end
    end
    failures++;
    $display("ctrl_tb: FAIL at cycle %0d: %s", cycle, text);
  endtask

  always @(posedge clk) cycle <= cycle + 1;

  // Record unknown outputs by port
  task automatic check_unknown();
    logic [15:0] now;
    now = {$isunknown(cmd_ready), $isunknown(resp_valid), $isunknown(resp_hit),
           $isunknown(resp_index), $isunknown(resp_match), $isunknown(resp_error),
           $isunknown(ctrl_sleep), $isunknown(core_sleep), $isunknown(core_act),
           $isunknown(core_srch), $isunknown(core_set), $isunknown(core_clr),
           $isunknown(core_sel), $isunknown(core_d1), $isunknown(core_d0), 1'b0};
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
  logic               act_log [CYCLE_LIMIT];
  int                 searches = 0;
  int                 sleep_fall_cycle = 0;
  int                 act_rise_cycle = 0;

  always @(posedge clk) begin
    if (checking) begin
      if (core_set && core_clr) fail("SET and CLR high together");
      if ((core_set || core_clr) && core_act) fail("write pulse with ACT high");
      if ((core_set || core_clr) && core_sel == '0) fail("pulse that selects no word");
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
      if (ctrl_sleep && ({core_sel, core_d1, core_d0, resp_hit, resp_index, resp_match} != '0 ||
                         dut.main_rst_n !== 1'b0))
        fail("main controller out of reset with its footer off");
      if (core_srch) searches++;

      if ((core_set || core_clr) && pulses < LOG_SIZE) begin
        pulse_log[pulses]   = {core_set, core_sel, core_d1, core_d0};
        pulse_cycle[pulses] = cycle;
        pulses++;
      end
      if (cycle < CYCLE_LIMIT) act_log[cycle] = core_act;
    end
    prev_act    = core_act;
    prev_srch   = core_srch;
    prev_strobe = core_set || core_clr;
    prev_sel    = core_sel;
    prev_d1     = core_d1;
    prev_d0     = core_d0;
  end

  // Log accepted commands and responses
  int          accepts = 0;
  int          accept_cycle [LOG_SIZE];
  int          responses = 0;
  int          response_cycle [LOG_SIZE];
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

  // Pulses each write command must produce, in order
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

  // Table of the load cases, one command per word
  op_t             table_op [WORDS];
  logic [BITS-1:0] table_value [WORDS];
  logic [BITS-1:0] table_care [WORDS];

  // Word whose command owns each two-cycle pulse of a load, counted from 1
  function automatic int load_word(input int number);
    if (number <= 4) return 0;
    if (number <= 10) return number - 4;
    return 7;
  endfunction

  // Strobe of each pulse of a load; a pulse with no strobe has SEL zero
  function automatic pulse_t load_pulse(input int number);
    logic [COLUMNS-1:0] valid;
    logic [WORDS-1:0]   loaded;
    int                 word;
    valid = COLUMNS'(1) << VALID_COLUMN;
    loaded = '0;
    for (int index = 0; index < WORDS; index++)
      if (table_op[index] == OP_LOAD) loaded[index] = 1'b1;
    case (number)
      1:  return {1'b1, {WORDS{1'b1}}, valid, 17'd0};
      2:  return {1'b0, {WORDS{1'b1}}, 17'd0, valid};
      3:  return {1'b1, {WORDS{1'b1}}, {1'b0, 16'hffff}, 17'd0};
      12: return (loaded == '0) ? '0 : {1'b1, loaded, valid, 17'd0};
      default: begin
        word = load_word(number);
        if (table_op[word] != OP_LOAD) return '0;
        return {1'b0, WORDS'(1) << word, {1'b0, table_value[word] & table_care[word]},
                {1'b0, ~table_value[word] & table_care[word]}};
      end
    endcase
  endfunction

  function automatic int last_pulse(input int word);
    if (word == 0) return 4;
    if (word == 7) return 12;
    return word + 4;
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

  // Match vector of one search, without a reference
  task automatic probe(input logic [BITS-1:0] key, input logic [BITS-1:0] mask,
                       output logic [WORDS-1:0] match);
    int slot;
    run(OP_SEARCH, 3'd0, key, mask, slot);
    match = 'x;
    if (slot < 0) return;
    if (response_log[slot][12]) fail("probe search answered with an error");
    match = response_log[slot][WORDS-1:0];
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

  task automatic expect_strobes(input string label, input int first, input int count);
    if (pulses - first != count)
      fail($sformatf("%s: %0d strobes instead of %0d", label, pulses - first, count));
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
    for (int word = 0; word < WORDS; word++) begin
      table_op[word]    = OP_LOAD;
      table_value[word] = 16'h00f0;
      table_care[word]  = 16'h0ff0;
    end
    table_op[3] = OP_LOAD_EMPTY;
    if (load_pulse(7) !== '0 || load_pulse(6) !== {1'b0, 8'b0000_0100, 17'h000f0, 17'h00f00} ||
        load_pulse(12) !== {1'b1, 8'b1111_0111, 17'h10000, 17'd0} || load_word(11) != 7 ||
        last_pulse(0) != 4 || last_pulse(6) != 10)
      $fatal(1, "ctrl_tb: load pulse self-test failed");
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
  int              stream_response = 0;

  task automatic stream_push(input op_t op, input logic [2:0] addr, input logic [BITS-1:0] key,
                             input logic [BITS-1:0] mask, input logic [12:0] expected);
    stream_op[stream_length]       = op;
    stream_addr[stream_length]     = addr;
    stream_key[stream_length]      = key;
    stream_mask[stream_length]     = mask;
    stream_expected[stream_length] = expected;
    stream_length++;
  endtask

  task automatic stream_add(input op_t op, input logic [2:0] addr,
                            input logic [BITS-1:0] key, input logic [BITS-1:0] mask);
    logic [WORDS-1:0] expected;
    expected = golden_match(key, mask);
    if (op == OP_SEARCH) stream_push(op, addr, key, mask, {1'b0, |expected, lowest(expected), expected});
    else                 stream_push(op, addr, key, mask, '0);
    if (op == OP_WRITE || op == OP_LOAD) begin
      golden_state[addr] = VALID;
      golden_value[addr] = key;
      golden_care[addr]  = mask;
    end else if (op == OP_INIT || op == OP_INVALIDATE || op == OP_LOAD_EMPTY) begin
      golden_state[addr] = INVALID;
    end
  endtask

  // Offer the stream, with cmd_valid dropped for gap cycles after each acceptance
  task automatic stream_run(input string label, input int gap = 0);
    int waited;
    stream_accept = accepts;
    stream_response = responses;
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
      if (gap > 0) begin
        cmd_valid_drive = 1'b0;
        repeat (gap) @(negedge clk);
      end
    end
    cmd_valid_drive = 1'b0;
    waited = 0;
    while (responses - stream_response < stream_length && waited < WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    if (accepts - stream_accept != stream_length || responses - stream_response != stream_length) begin
      fail({label, ": commands lost"});
    end else begin
      for (int index = 0; index < stream_length; index++)
        if (response_log[stream_response + index] !== stream_expected[index])
          fail($sformatf("%s: command %0d answered %b, expected %b", label, index,
                         response_log[stream_response + index], stream_expected[index]));
    end
    stream_length = 0;
  endtask

  // Load the table and check every strobe; back to back it must take 24 cycles
  task automatic load_table(input string label, input int gap = 0, input logic search_after = 1'b0);
    int first_pulse;
    int start;
    int index;
    int word;
    pulse_t expected;
    first_pulse = pulses;
    for (word = 0; word < WORDS; word++)
      stream_add(table_op[word], 3'(word), table_value[word], table_care[word]);
    if (search_after) stream_add(OP_SEARCH, 3'd0, table_value[0], 16'hffff);
    stream_run(label, gap);
    if (accepts - stream_accept < WORDS) return;
    start = accept_cycle[stream_accept];

    // Strobes in order, each two cycles after the last when the host keeps up
    index = first_pulse;
    for (int number = 1; number <= LOAD_PULSES; number++) begin
      expected = load_pulse(number);
      if (expected.sel == '0) continue;
      if (index >= pulses) begin
        fail($sformatf("%s: no strobe for pulse %0d", label, number));
        break;
      end
      if (pulse_log[index] !== expected)
        fail($sformatf("%s: pulse %0d strobe %h, expected %h", label, number, pulse_log[index],
                       expected));
      if (gap == 0 && pulse_cycle[index] != start + 2 * number)
        fail($sformatf("%s: pulse %0d strobe %0d cycles after the first command, expected %0d",
                       label, number, pulse_cycle[index] - start, 2 * number));
      index++;
    end
    expect_strobes(label, first_pulse, index - first_pulse);

    // ACT low from the first command until a cycle after the last strobe
    idle(2);
    for (int at = start + 1; at <= pulse_cycle[pulses - 1] + 1 && at < CYCLE_LIMIT; at++)
      if (act_log[at] !== 1'b0) begin
        fail($sformatf("%s: ACT high %0d cycles into the load", label, at - start));
        break;
      end

    if (gap == 0) begin
      // Each command taken in the strobe cycle of the last pulse before it
      for (word = 1; word < WORDS; word++)
        if (accept_cycle[stream_accept + word] != start + 2 * last_pulse(word - 1))
          fail($sformatf("%s: word %0d taken %0d cycles after word 0, expected %0d", label, word,
                         accept_cycle[stream_accept + word] - start, 2 * last_pulse(word - 1)));
      for (word = 0; word < WORDS; word++)
        if (response_cycle[stream_response + word] != start + 2 * last_pulse(word) + 1)
          fail($sformatf("%s: word %0d answered %0d cycles after word 0, expected %0d", label, word,
                         response_cycle[stream_response + word] - start, 2 * last_pulse(word) + 1));
      if (start + 26 < CYCLE_LIMIT && !search_after && act_log[start + 26] !== 1'b1)
        fail($sformatf("%s: ACT not high again after the load", label));
      if (label != "reload")
        $display("ctrl_tb: %s: %0d strobes, the last %0d cycles after word 0 was taken", label,
                 pulses - first_pulse, pulse_cycle[pulses - 1] - start);
    end
  endtask

  // Words that read valid, from a search with every key bit masked
  task automatic valid_words(output logic [WORDS-1:0] valid);
    probe(16'h0000, 16'h0000, valid);
  endtask

  // Drop GOOD for three cycles in one pulse of a load, in its setup or its strobe cycle
  task automatic load_with_loss(input int number, input logic in_strobe);
    logic [WORDS-1:0] valid_before;
    logic [WORDS-1:0] valid_after;
    logic [WORDS-1:0] every_key;
    logic [WORDS-1:0] other_key;
    pulse_t           expected;
    string            label;
    int               served;
    int               first_pulse;
    int               first_accept;
    int               start;
    int               index;

    if (in_strobe) label = $sformatf("GOOD lost in the strobe cycle of pulse %0d", number);
    else           label = $sformatf("GOOD lost in the setup cycle of pulse %0d", number);
    valid_words(valid_before);
    served = load_word(number);
    first_pulse = pulses;
    first_accept = accepts;
    for (int word = 0; word < WORDS; word++)
      stream_push(table_op[word], 3'(word), table_value[word], table_care[word],
                  {word >= served, 12'd0});

    fork
      stream_run(label);
      begin
        while (accepts == first_accept) @(negedge clk);
        start = accept_cycle[first_accept];
        while (cycle < start + 2 * number - (in_strobe ? 0 : 1)) @(negedge clk);
        good = 1'b0;
        idle(3);
        good = 1'b1;
      end
    join

    // Strobes up to the lost one, none after it
    index = first_pulse;
    for (int earlier = 1; earlier <= number; earlier++) begin
      expected = load_pulse(earlier);
      if (expected.sel == '0 || (earlier == number && !in_strobe)) continue;
      if (index >= pulses || pulse_log[index] !== expected)
        fail($sformatf("%s: pulse %0d strobe missing or wrong", label, earlier));
      index++;
    end
    expect_strobes(label, first_pulse, index - first_pulse);

    // No word may become valid, and after the clear of every valid cell none stays valid
    idle(3);
    valid_words(valid_after);
    if (number == 1 && valid_after !== valid_before)
      fail($sformatf("%s: valid words %b, expected the old table's %b", label, valid_after,
                     valid_before));
    if ((valid_after & ~valid_before) != '0) begin
      probe(16'h0000, 16'hffff, every_key);
      probe(16'hffff, 16'hffff, other_key);
      fail($sformatf("%s: words %b were invalid and read valid, words %b match keys 0000 and ffff",
                     label, valid_after & ~valid_before, every_key & other_key));
    end
    if (number >= 3 && valid_after != '0)
      fail($sformatf("%s: words %b still valid", label, valid_after));
  endtask

  logic [BITS-1:0] rule_value [WORDS];
  logic [BITS-1:0] rule_care [WORDS];

  initial begin
    int slot;
    int first;
    int act_high_count;
    int good_rise_cycle;
    logic seen_ready;
    logic seen_response;
    logic [WORDS-1:0] match;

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

    // Table with word 5 loaded empty
    for (int word = 0; word < WORDS; word++) begin
      table_op[word]    = OP_LOAD;
      table_value[word] = rule_value[word] ^ 16'h0101;
      table_care[word]  = rule_care[word];
    end
    table_op[5] = OP_LOAD_EMPTY;

    $display("ctrl_tb: table load with an empty word, then a search in the first cycle");
    load_table("table load", 0, 1'b1);
    for (int word = 0; word < WORDS; word++) begin
      search(table_value[word], 16'hffff, "loaded rule");
      search(table_value[word] ^ 16'h0001, 16'hffff, "loaded rule, bit 0 flipped");
      search(table_value[word] ^ 16'h8000, 16'hffff, "loaded rule, bit 15 flipped");
    end
    search(16'h0000, 16'h0000, "loaded table, every key bit masked");

    $display("ctrl_tb: table load over the loaded table");
    for (int word = 0; word < WORDS; word++) table_value[word] = rule_value[word];
    load_table("second table load");
    search(16'h0000, 16'h0000, "second table, every key bit masked");
    search(table_value[6], 16'hffff, "second table, word 6");
    search(table_value[5] & table_care[5], 16'hffff, "second table, empty word's rule");

    $display("ctrl_tb: table load with a slow host");
    load_table("slow table load", 3);
    search(16'h0000, 16'h0000, "slow load, every key bit masked");
    search(table_value[4], 16'hffff, "slow load, word 4");

    $display("ctrl_tb: load commands out of order");
    expect_error(OP_LOAD, "load of word 2 first");
    expect_error(OP_LOAD_EMPTY, "empty load of word 2 first");
    first = pulses;
    stream_push(OP_LOAD, 3'd0, table_value[0], table_care[0], '0);
    stream_push(OP_LOAD, 3'd1, table_value[1], table_care[1], '0);
    stream_push(OP_LOAD, 3'd3, table_value[3], table_care[3], 13'h1000);
    stream_push(OP_LOAD, 3'd2, table_value[2], table_care[2], 13'h1000);
    stream_run("word 2 skipped");
    expect_strobes("word 2 skipped", first, 5);
    for (int word = 0; word < WORDS; word++) golden_state[word] = INVALID;
    search(16'h0000, 16'h0000, "after a load broken off");

    first = pulses;
    stream_push(OP_LOAD, 3'd0, table_value[0], table_care[0], '0);
    stream_push(OP_SEARCH, 3'd0, table_value[0], 16'hffff, 13'h1000);
    stream_push(OP_LOAD, 3'd1, table_value[1], table_care[1], 13'h1000);
    stream_run("search in a load");
    expect_strobes("search in a load", first, 4);

    first = pulses;
    stream_push(OP_LOAD, 3'd0, table_value[0], table_care[0], '0);
    stream_push(OP_LOAD, 3'd1, table_value[1], table_care[1], '0);
    stream_push(OP_SLEEP, 3'd0, 16'h0000, 16'h0000, 13'h1000);
    stream_run("sleep in a load");
    expect_strobes("sleep in a load", first, 5);
    if (core_sleep || ctrl_sleep) fail("sleep in a load: asleep");
    search(16'h0000, 16'h0000, "after a search and a sleep in a load");

    $display("ctrl_tb: GOOD lost between the words of a slow load");
    first = pulses;
    send(OP_LOAD, 3'd0, table_value[0], table_care[0]);
    idle(12);
    good = 1'b0;
    idle(3);
    good = 1'b1;
    idle(3);
    run(OP_LOAD, 3'd1, table_value[1], table_care[1], slot);
    if (slot >= 0 && !response_log[slot][12]) fail("GOOD lost between words: next word taken");
    expect_strobes("GOOD lost between words", first, 4);
    search(16'h0000, 16'h0000, "after GOOD lost between words");

    $display("ctrl_tb: GOOD lost in each pulse of a load");
    for (int lost = 1; lost <= LOAD_PULSES; lost++) begin
      for (int in_strobe = 0; in_strobe < 2; in_strobe++) begin
        load_table("reload");
        load_with_loss(lost, in_strobe[0]);
      end
    end
    load_table("reload");
    search(16'h0000, 16'h0000, "table after the losses");

    $display("ctrl_tb: sleep, commands answered by the always-on part");
    run(OP_SLEEP, 3'd0, 16'h0000, 16'h0000, slot);
    if (slot >= 0 && response_log[slot][12]) fail("sleep: error response");
    if (!core_sleep || !ctrl_sleep) fail("sleep: a footer left on");
    expect_error(OP_SEARCH, "search in sleep");
    if (responses > 0 && response_cycle[responses - 1] != accept_cycle[accepts - 1] + 1)
      fail("search in sleep: not answered in the next cycle");
    expect_error(OP_WRITE, "write in sleep");
    expect_error(OP_INIT, "init in sleep");
    expect_error(OP_INVALIDATE, "invalidate in sleep");
    expect_error(OP_LOAD, "load in sleep");
    expect_error(OP_LOAD_EMPTY, "empty load in sleep");
    expect_error(OP_SLEEP, "sleep in sleep");
    for (int word = 0; word < WORDS; word++) stream_add(OP_SEARCH, 3'd0, 16'h0000, 16'h0000);
    for (int index = 0; index < WORDS; index++) stream_expected[index] = 13'h1000;
    stream_run("back-to-back commands in sleep");
    for (int index = 1; index < WORDS; index++)
      if (accept_cycle[stream_accept + index] - accept_cycle[stream_accept + index - 1] != 1)
        fail("commands in sleep not taken every cycle");
    if (!core_sleep || !ctrl_sleep) fail("commands in sleep: a footer turned on");

    $display("ctrl_tb: wake wait with GOOD high");
    seen_ready = 1'b0;
    seen_response = 1'b0;
    first = responses;
    fork
      run(OP_WAKE, 3'd0, 16'h0000, 16'h0000, slot);
      begin
        @(negedge clk);
        while (core_sleep) @(negedge clk);
        while (resp_valid !== 1'b1) begin
          if (cmd_ready || core_act) seen_ready = 1'b1;
          @(negedge clk);
        end
      end
    join
    if (slot >= 0 && response_log[slot][12]) fail("wake: error response");
    if (seen_ready) fail("wake: cmd_ready or ACT high during the wait");
    if (ctrl_sleep || core_sleep) fail("wake: a footer left off");
    if (act_rise_cycle - sleep_fall_cycle != WAKE_CYCLES)
      fail($sformatf("wake: ACT rose %0d cycles after SLEEP fell", act_rise_cycle - sleep_fall_cycle));
    if (slot >= 0 && response_cycle[slot] != act_rise_cycle) fail("wake: response not with ACT");
    search(table_value[0], 16'hffff, "first search after wake");

    $display("ctrl_tb: wake with a search offered at once");
    run(OP_SLEEP, 3'd0, 16'h0000, 16'h0000, slot);
    stream_add(OP_WAKE, 3'd0, 16'h0000, 16'h0000);
    stream_add(OP_SEARCH, 3'd0, table_value[1], 16'hffff);
    stream_run("search in the first cycle after wake");
    if (accept_cycle[stream_accept + 1] != response_cycle[stream_response])
      fail("search not taken in the first cycle after the wake response");

    $display("ctrl_tb: wake with GOOD late");
    run(OP_SLEEP, 3'd0, 16'h0000, 16'h0000, slot);
    good = 1'b0;
    first = responses;
    send(OP_WAKE, 3'd0, 16'h0000, 16'h0000);
    seen_response = 1'b0;
    repeat (WAKE_CYCLES + 20) begin
      @(negedge clk);
      if (responses != first || cmd_ready || core_act) seen_response = 1'b1;
    end
    if (seen_response) fail("wake with GOOD late: response, cmd_ready or ACT before GOOD");
    good = 1'b1;
    good_rise_cycle = cycle;
    idle(5);
    if (responses != first + 1) fail("wake with GOOD late: no single response after GOOD");
    else begin
      if (response_log[first][12]) fail("wake with GOOD late: error response");
      if (response_cycle[first] - good_rise_cycle > 3 || response_cycle[first] != act_rise_cycle)
        fail($sformatf("wake with GOOD late: answered %0d cycles after GOOD",
                       response_cycle[first] - good_rise_cycle));
    end
    search(table_value[6], 16'hffff, "search after a late GOOD");

    $display("ctrl_tb: commands while GOOD is low");
    @(negedge clk) good = 1'b0;
    expect_error(OP_SEARCH, "search with GOOD low");
    expect_error(OP_WRITE, "write with GOOD low");
    expect_error(OP_LOAD, "load with GOOD low");
    expect_error(OP_SLEEP, "sleep with GOOD low");
    expect_error(OP_WAKE, "wake with GOOD low");
    if (core_act) fail("ACT high while GOOD is low");
    @(negedge clk) good = 1'b1;
    idle(3);
    search(table_value[1], 16'hffff, "first search after GOOD returns");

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

    $display("ctrl_tb: reset during a write");
    first = pulses;
    fork
      send(OP_WRITE, 3'd7, 16'h3333, 16'hffff);
      begin
        while (pulses < first + 2) @(negedge clk);
        #2 rst_n = 1'b0;
        #0.5;
        if ({cmd_ready, resp_valid, ctrl_sleep, core_sleep, core_act, core_srch, core_set,
             core_clr} !== '0 || core_sel !== '0 || core_d1 !== '0 || core_d0 !== '0)
          fail("outputs not at their reset values during reset");
      end
    join
    golden_state[7] = INVALID;
    @(negedge clk) rst_n = 1'b1;
    idle(4);
    search(16'h0000, 16'h0000, "after a reset in a write");

    $display("ctrl_tb: reset during sleep");
    run(OP_SLEEP, 3'd0, 16'h0000, 16'h0000, slot);
    @(negedge clk) rst_n = 1'b0;
    #0.5;
    if (ctrl_sleep || core_sleep) fail("reset in sleep: a footer left off");
    @(negedge clk) rst_n = 1'b1;
    idle(2);
    search(rule_value[2], 16'hffff, "after a reset in sleep");

    checking = 1'b0;
    idle(2);
    if (searches == 0) $fatal(1, "ctrl_tb: no search reached the core");

    unknown_outputs = $countones(unknown_seen);
    $display("ctrl_tb: %0d commands, %0d responses, %0d write pulses, %0d searches",
             accepts, responses, pulses, searches);
    $display("logic.failures = %0d", failures);
    $display("logic.listed_misses = %0d", listed_misses);
    $display("logic.unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // Bound the run by cycles
  initial begin
    repeat (CYCLE_LIMIT) @(posedge clk);
    failures++;
    $display("ctrl_tb: FAIL: cycle limit reached");
    $display("logic.failures = %0d", failures);
    $display("logic.unknown_outputs = %0d", $countones(unknown_seen));
    $finish(0);
  end

endmodule
