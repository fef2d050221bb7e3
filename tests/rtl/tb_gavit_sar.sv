`timescale 1ns / 1ps
module tb_gavit_sar;
  logic ready = 1'b0, dec = 1'b0, clks = 1'b0, rst_n = 1'bx;
  wire [8:0] up, dn;
  wire eoc, done;
  wire [9:0] dout;
  gavit_sar dut (.*);

  integer passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t=%0t up=%b dn=%b eoc=%b dout=%b done=%b)", what, $time, up, dn, eoc, dout, done);
    end
  endtask

  // one decision: dec settles, then ready rises and later falls (the window)
  task automatic decide(input bit d);
    #3 dec = d;
    #2 ready = 1'b1;
    #10 ready = 1'b0;
  endtask

  task automatic sample;
    #5 clks = 1'b1;
    #20 clks = 1'b0;
  endtask

  logic [9:0] code;
  initial begin
    // power-on reset from unknown, ready loop running with clks idle low
    #1 rst_n = 1'b0;
    repeat (5) decide(1'b1);
    check(dout === 10'd0 && done === 1'b0 && eoc === 1'b0, "outputs cleared by rst_n");
    #5 rst_n = 1'b1;
    repeat (12) decide(1'b1);
    check(done === 1'b0 && eoc === 1'b0 && up === 9'd0, "no conversion before the first clks rise after reset");

    // conversion of known decisions
    code = 10'b1011001110;
    sample();
    for (int j = 1; j <= 9; j++) begin
      decide(code[10 - j]);
      check(up[9 - j] === code[10 - j] && dn[9 - j] === ~code[10 - j], $sformatf("decision %0d sets capacitor b%0d", j, 9 - j));
      check((up & dn) === 9'd0, "never up and dn together");
      check(eoc === 1'b0 && done === 1'b0, $sformatf("no eoc or done after decision %0d", j));
    end
    // 10th decision, split to look between its edges
    #3 dec = code[0];
    #2 ready = 1'b1;
    #1 check(dout === code, "dout holds the ten decisions after the 10th ready edge");
    check(eoc === 1'b1, "eoc rises at the 10th ready edge");
    check(done === 1'b0, "done still low at the 10th rising edge of ready");
    #9 ready = 1'b0;
    #1 check(done === 1'b1, "done rises at the falling edge of ready after the 10th decision");
    decide(1'b0);
    check(dout === code && done === 1'b1, "an edge after eoc changes nothing");

    // next clks rise
    #5 clks = 1'b1;
    #1 check(done === 1'b0 && dout === code, "done falls at the clks rise, dout keeps its code");
    // clks high holds up/dn and eoc reset
    check(up === 9'd0 && dn === 9'd0 && eoc === 1'b0, "clks high resets up, dn and eoc");
    #19 clks = 1'b0;

    // stalled conversion, nine readies and then the next sampling edge
    repeat (9) decide(1'b0);
    sample();
    check(done === 1'b0 && dout === code, "stalled conversion: done low, dout keeps the last code");

    // a full conversion after the stall still converts
    for (int j = 1; j <= 10; j++) decide(j % 2);
    #1 check(done === 1'b1 && dout === 10'b1010101010, "the conversion after a stall is whole");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
