// Successive-approximation register and sequencer of GAVIT, clocked by ready.
`timescale 1ns / 1ps
module gavit_sar (
    input  logic       ready,   // clock: one rising edge per comparator decision
    input  logic       dec,     // decision: 1 when vinp - vinn is above the DAC level, settled before ready rises
    input  logic       clks,    // sampling clock, high = sample (asynchronous reset of the sequencer)
    input  logic       rst_n,   // power-on reset, active low
    output logic [8:0] up,      // capacitor k moves up   (p side: half b to vrefp; n side: half a to vrefn)
    output logic [8:0] dn,      // capacitor k moves down (p side: half a to vrefn; n side: half b to vrefp)
    output logic       eoc,     // end of conversion: holds the comparator clock low
    output logic [9:0] dout,    // offset binary code, held until the next conversion ends
    output logic       done     // high while dout holds the code of the last sampled conversion
);

  // armed: cleared by power-on reset, set by the first clks rise after it, so that no code is
  // reported for an input that was never sampled.
  logic armed;
  always_ff @(posedge clks or negedge rst_n)
    if (!rst_n) armed <= 1'b0;
    else        armed <= 1'b1;

  // The sequencer runs only between a clks fall and the next clks rise of an armed converter.
  logic seq_rst_n;
  assign seq_rst_n = armed & ~clks;

  // step counts the decisions taken in this conversion (0..10).
  logic [3:0] step;
  always_ff @(posedge ready or negedge seq_rst_n)
    if (!seq_rst_n) begin
      step <= 4'd0;
      up   <= 9'd0;
      dn   <= 9'd0;
      eoc  <= 1'b0;
    end else if (!eoc) begin
      step <= step + 4'd1;
      // Decision j = step + 1 sets capacitor b(8 - step); the 10th (step 9) sets none.
      for (int k = 0; k < 9; k++)
        if (step == 4'(8 - k)) begin
          up[k] <= dec;
          dn[k] <= ~dec;
        end
      if (step == 4'd9) eoc <= 1'b1;
    end

  // Output code: bits d9..d1 are the directions already stored in up[8:0]; d0 is this decision.
  always_ff @(posedge ready or negedge rst_n)
    if (!rst_n)                    dout <= 10'd0;
    else if (!eoc && step == 4'd9) dout <= {up, dec};

  // done: set on the falling edge of ready after the 10th decision, cleared while clks is high.
  logic done_rst_n;
  assign done_rst_n = rst_n & ~clks;
  always_ff @(negedge ready or negedge done_rst_n)
    if (!done_rst_n) done <= 1'b0;
    else if (eoc)    done <= 1'b1;

endmodule
