// Macro host sequence against the core stand-in
`timescale 1ns/1ps

module macro_host_tb #(
  parameter bit WAKE_RUN = 1'b0,
  parameter bit UPDATE_RUN = 1'b0
);

  localparam int CYCLE_LIMIT = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        core_good = 1'b1;
  logic [7:0]  core_match;
  logic [12:0] control_out;
  logic [20:0] status_out;

  logic        core_sleep, core_act, core_srch, core_set, core_clr, done;
  logic [7:0]  core_sel, search_errors, responses;
  logic [3:0]  command_errors;
  logic [16:0] core_d1, core_d0;
  int          cycles;

  always #5 clk = ~clk;

  assign {core_sleep, core_act, core_srch, core_set, core_clr, core_sel} = control_out;
  assign {done, search_errors, command_errors, responses} = status_out;

  macro_host #(.START_ASLEEP(WAKE_RUN), .WAKE_RUN(WAKE_RUN), .UPDATE_RUN(UPDATE_RUN)) dut (
    .bridge_in   ({clk, rst_n, core_match, core_good}),
    .control_out (control_out),
    .d1_out      (core_d1),
    .d0_out      (core_d0),
    .status_out  (status_out)
  );

  core_model core (
    .clk   (clk),
    .good  (core_good),
    .sleep (core_sleep),
    .act   (core_act),
    .srch  (core_srch),
    .set   (core_set),
    .clr   (core_clr),
    .sel   (core_sel),
    .d1    (core_d1),
    .d0    (core_d0),
    .match (core_match)
  );

  `include "macro_pattern.svh"

  // Hold the table in the stand-in for the wake run, which loads nothing
  initial if (WAKE_RUN || UPDATE_RUN) begin
    string text;
    int    column;
    #1;
    for (int word = 0; word < 8; word++) begin
      text = macro_rule(word);
      core.b1[word] = {1'b1, 16'hffff};
      core.b2[word] = {1'b1, 16'hffff};
      if (text == "EMPTY") begin
        core.b1[word][16] = 1'b0;
      end else begin
        column = 15;
        for (int index = 0; index < text.len(); index++) begin
          if (text[index] == "0") core.b1[word][column] = 1'b0;
          if (text[index] == "1") core.b2[word][column] = 1'b0;
          if (text[index] != "_") column--;
        end
      end
    end
  end

  // Log every response as it arrives
  always @(negedge clk) begin
    if (dut.resp_valid)
      $display("macro_host_tb: cycle %0d op %0d match %b error %b errors %0d",
               cycles, dut.host.answered.op, dut.resp_match, dut.resp_error,
               dut.host.search_errors);
  end

  // Run from reset release to done
  initial begin
    $display("macro_host_tb: reset");
    #23 rst_n = 1'b1;
    cycles = 0;
    while (!done && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
      #1;
    end
    $display("macro_host_tb: done %b after %0d clock edges, %0d responses", done, cycles, responses);
    $display("macro_host_tb.search_errors = %0d", search_errors);
    $display("macro_host_tb.command_errors = %0d", command_errors);
    $display("macro_host_tb.cycles = %0d", cycles);
    if (!done) $fatal(1, "macro_host_tb: the sequence did not finish");
    $finish(0);
  end

endmodule
