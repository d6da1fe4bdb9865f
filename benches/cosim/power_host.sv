// Controller and host for the d_cosim powercycle benches
`timescale 1ns/1ps

module power_host #(
  parameter bit CUT_RUN = 1'b0
) (
  input  logic [13:0] bridge_in,
  output logic [12:0] control_out,
  output logic [16:0] d1_out,
  output logic [16:0] d0_out,
  output logic [17:0] status_out
);

  logic        clk;
  logic        rst_n;
  logic [7:0]  core_match;
  logic        core_good;
  logic [2:0]  pulse_level;
  logic [1:0]  cut_pulse;

  logic        cmd_valid;
  logic        cmd_ready;
  logic [2:0]  cmd_op;
  logic [2:0]  cmd_addr;
  logic [15:0] cmd_key;
  logic [15:0] cmd_mask;
  logic        resp_valid;
  logic        resp_hit;
  logic [2:0]  resp_index;
  logic [7:0]  resp_match;
  logic        resp_error;

  // The bench has no controller footer, so ctrl_sleep stays unused
  logic        ctrl_sleep;
  logic        core_sleep;
  logic        core_act;
  logic        core_srch;
  logic        core_set;
  logic        core_clr;
  logic [7:0]  core_sel;
  logic [16:0] core_d1;
  logic [16:0] core_d0;

  logic        cut;
  logic        done;
  logic [3:0]  errors;
  logic [3:0]  late;
  logic [7:0]  searches;

  // The ngspice shim passes at most 32 bits per port, so the outputs take four
  // ports. XSPICE lists each port most significant bit first, in this order.
  assign {clk, rst_n, core_match, core_good, pulse_level} = bridge_in;
  assign control_out = {core_sleep, core_act, core_srch, core_set, core_clr, core_sel};
  assign d1_out      = core_d1;
  assign d0_out      = core_d0;
  assign status_out  = {done, cut, errors, late, searches};

  // The pulse to cut comes from the deck as a level, read by three thresholds
  assign cut_pulse = 2'(pulse_level[0]) + 2'(pulse_level[1]) + 2'(pulse_level[2]);

  nvtcam_ctrl controller (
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

  power_script #(.CUT_RUN(CUT_RUN)) host (
    .clk        (clk),
    .rst_n      (rst_n),
    .good       (core_good),
    .cut_pulse  (cut_pulse),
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
    .cut        (cut),
    .done       (done),
    .errors     (errors),
    .late       (late),
    .searches   (searches)
  );

endmodule
