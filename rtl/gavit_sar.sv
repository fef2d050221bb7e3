// gavit_sar: successive-approximation register and sequencer of GAVIT.
//
// Clocked by `ready` alone: the ready detector (cells/gavit_ready.sch) raises it once per
// comparator decision, a delay after the comparator's NAND fires, so that `dec` (the buffered
// outp of the comparator) has settled before the edge and stays so until the window ends and
// the comparator resets (design review R3). There is no bit clock.
//
// Handshake with the ready detector, one period:
//   clks high   sampling; the sequencer and up/dn are held in reset, eoc = 0, done = 0.
//   clks falls  the ready detector opens the first window, then the comparator decides the MSB.
//   ready rise  j-th decision (j = 1..10) is stored. Decision j < 10 sets the direction of
//               capacitor b(9-j): dec = 1 raises up[9-j], dec = 0 raises dn[9-j].
//               The 10th stores the LSB, latches dout and raises eoc; the ready detector
//               takes eoc only when that window ends and then keeps clkc low.
//   ready fall  at the end of the 10th window the comparator resets, ready falls and done
//               rises, so that every dout bit has had a whole window to settle before done moves.
//   clks rises  done falls; the next conversion begins.
// A decision that never comes (metastable comparator) is ended by the next clks rise: eoc never
// rises, done stays low for that period and dout keeps its last code.
//
// Resets, both asynchronous:
//   rst_n low   power-on reset of everything: dout, done, the sequencer and `armed`.
//   clks high   per-conversion reset of the sequencer and up/dn (and of done).
// After rst_n rises the sequencer stays in reset until the next rising edge of clks sets `armed`:
// the array has then been sampled, so no code is reported for an input that was never sampled,
// and the sequencer leaves reset only at a clks fall, never beside a ready edge.
`timescale 1ns / 1ps
module gavit_sar (
    input  logic       ready,   // clock: one rising edge per comparator decision
    input  logic       dec,     // decision: 1 when vinp - vinn is above the DAC level
    input  logic       clks,    // sampling clock, high = sample (asynchronous reset of the sequencer)
    input  logic       rst_n,   // power-on reset, active low
    output logic [8:0] up,      // capacitor k moves up   (p side: half b to vrefp; n side: half a to vrefn)
    output logic [8:0] dn,      // capacitor k moves down (p side: half a to vrefn; n side: half b to vrefp)
    output logic       eoc,     // end of conversion: holds the comparator clock low
    output logic [9:0] dout,    // offset binary code, held until the next conversion ends
    output logic       done     // high while dout holds the code of the last sampled conversion
);

  // armed: cleared by power-on reset, set by the first clks rise after it.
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
