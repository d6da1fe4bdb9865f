// Behavioural stand-in for the analog core
`timescale 1ns/1ps

module core_model #(
  parameter int WORDS = 8,
  parameter int COLUMNS = 17
) (
  input  logic               clk,
  input  logic               good,
  input  logic               sleep,
  input  logic               act,
  input  logic               srch,
  input  logic               set,
  input  logic               clr,
  input  logic [WORDS-1:0]   sel,
  input  logic [COLUMNS-1:0] d1,
  input  logic [COLUMNS-1:0] d0,
  output logic [WORDS-1:0]   match
);

  // MTJ states per cell, 1 = high resistance
  logic [COLUMNS-1:0] b1 [WORDS];
  logic [COLUMNS-1:0] b2 [WORDS];
  logic               parked;

  logic act_on, srch_on, set_on, clr_on;

  // Gate the core inputs with GOOD as the core does
  assign act_on  = act && good && !sleep;
  assign srch_on = srch && good && !sleep;
  assign set_on  = set && good && !sleep;
  assign clr_on  = clr && good && !sleep;

  // Start from the state after manufacture, both MTJs low
  initial begin
    for (int word = 0; word < WORDS; word++) begin
      b1[word] = '0;
      b2[word] = '0;
    end
    parked = 1'b1;
  end

  // Apply a write pulse at the end of its clock cycle
  always @(posedge clk) begin
    for (int word = 0; word < WORDS; word++) begin
      if (set_on && (act_on || sel[word])) begin
        b1[word] = b1[word] | d1;
        b2[word] = b2[word] | d1;
      end
      if (clr_on && sel[word]) begin
        b2[word] = b2[word] & ~d1;
        b1[word] = b1[word] & ~d0;
      end else if (clr_on && act_on) begin
        // A selected word without its transmission gate sees SLB to SL on both MTJs
        b1[word] = b1[word] & ~(d1 | d0);
        b2[word] = b2[word] & ~(d1 | d0);
      end
    end

    // Park the cells whenever ACT is low, release after one precharge cycle
    if (!act_on) parked = 1'b1;
    else if (!srch_on) parked = 1'b0;
  end

  // Match lines during the window, precharged high outside it
  always_comb begin
    for (int word = 0; word < WORDS; word++) begin
      match[word] = 1'b1;
      if (sleep) begin
        match[word] = 1'b0;
      end else if (srch_on) begin
        if (parked) match[word] = 1'b0;
        for (int column = 0; column < COLUMNS; column++) begin
          // Stored 1 is (high, low), stored 0 is (low, high), equal states act as X
          if (d1[column] && d0[column]) match[word] = 1'b0;
          if (d1[column] && !d0[column] && !b1[word][column] && b2[word][column]) match[word] = 1'b0;
          if (d0[column] && !d1[column] && b1[word][column] && !b2[word][column]) match[word] = 1'b0;
        end
      end
    end
  end

endmodule
