`timescale 1ns / 1ps
module rtl_reset;
  logic ready, dec, clks, rst_n;
  wire [8:0] up, dn;
  wire eoc, done;
  wire [9:0] dout;
  gavit_sar dut (.*);

  integer unknowns = 0;
  task automatic count(input string where);
    integer n;
    n = 0;
    for (int i = 0; i < 9; i++) begin
      if (up[i] !== 1'b0 && up[i] !== 1'b1) n++;
      if (dn[i] !== 1'b0 && dn[i] !== 1'b1) n++;
    end
    for (int i = 0; i < 10; i++) if (dout[i] !== 1'b0 && dout[i] !== 1'b1) n++;
    if (eoc !== 1'b0 && eoc !== 1'b1) n++;
    if (done !== 1'b0 && done !== 1'b1) n++;
    if (n) $display("rtl_reset: %0d unknown output bits %s", n, where);
    unknowns += n;
  endtask

  initial begin
    ready = 1'bx; dec = 1'bx; clks = 1'bx; rst_n = 1'bx;
    #5 rst_n = 1'b0;
    #5 count("with rst_n low and every other input unknown");
    clks = 1'b0; dec = 1'b0;
    repeat (12) begin #5 ready = 1'b1; #5 ready = 1'b0; end
    count("with rst_n low and ready toggling");
    #5 rst_n = 1'b1;
    repeat (12) begin #5 ready = 1'b1; dec = ~dec; #5 ready = 1'b0; end
    count("after rst_n rose with clks low and ready toggling");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
