// Controller, power-on reset and host for the d_cosim powercycle bench
`timescale 1ns/1ps

module power_host (
  input  logic [11:0] bridge_in,
  output logic [12:0] control_out,
  output logic [3:0]  supply_out,
  output logic [16:0] d1_out,
  output logic [16:0] d0_out,
  output logic [17:0] status_out
);

  logic        clk;
  logic        vdd_ok;
  logic        vdd_high;
  logic        rst_n;
  logic [1:0]  reset_sync;
  logic [7:0]  core_match;
  logic        core_good;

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

  logic        ctrl_sleep;
  logic        core_sleep;
  logic        core_act;
  logic        core_srch;
  logic        core_set;
  logic        core_clr;
  logic [7:0]  core_sel;
  logic [16:0] core_d1;
  logic [16:0] core_d0;

  logic        power;
  logic        cut;
  logic        dip;
  logic        done;
  logic        mark;
  logic [3:0]  rounds;
  logic [3:0]  bad_words;
  logic [7:0]  response_errors;

  // The ngspice shim passes at most 32 bits per port, so the outputs take five
  // ports. XSPICE lists each port most significant bit first, in this order.
  assign {clk, vdd_ok, vdd_high, core_match, core_good} = bridge_in;
  assign control_out = {core_sleep, core_act, core_srch, core_set, core_clr, core_sel};
  assign supply_out  = {!rst_n, power, cut, dip};
  assign d1_out      = core_d1;
  assign d0_out      = core_d0;
  assign status_out  = {done, mark, rounds, bad_words, response_errors};

  // Power-on reset from the bench's VDD detector, asserted at once and released on clk
  always_ff @(posedge clk or negedge vdd_ok) begin
    if (!vdd_ok) reset_sync <= 2'b00;
    else         reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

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

  // The host is the system outside the macro, so the power-on reset leaves it alone
  power_script host (
    .clk             (clk),
    .por             (!rst_n),
    .supply_high     (vdd_high),
    .cmd_valid       (cmd_valid),
    .cmd_ready       (cmd_ready),
    .cmd_op          (cmd_op),
    .cmd_addr        (cmd_addr),
    .cmd_key         (cmd_key),
    .cmd_mask        (cmd_mask),
    .resp_valid      (resp_valid),
    .resp_match      (resp_match),
    .resp_error      (resp_error),
    .power           (power),
    .cut             (cut),
    .dip             (dip),
    .done            (done),
    .mark            (mark),
    .rounds          (rounds),
    .bad_words       (bad_words),
    .response_errors (response_errors)
  );

endmodule
