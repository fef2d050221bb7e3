// Self-checking testbench of the SAR logic around the real-number model.
`timescale 1ns / 1ps
module rtl_bench;
  localparam real LSB = 2.4 / 1024.0;          // V
  localparam real V_CM = 0.9;                  // V
  localparam real T_CLKS_HIGH = 250.0;         // ns
  localparam real GAP_MIN = 10.0;              // ns, the shortest window (row done_gap)

  real vinp = V_CM, vinn = V_CM;
  logic clks = 1'b0, speed = 1'b1, rst_n = 1'bx, stall = 1'b0;
  wire [9:0] dout;
  wire done;
  gavit_model dut (.vinp, .vinn, .clks, .speed, .rst_n, .stall, .dout, .done);

  // CHECKS
  integer failures = 0, checks = 0, periods = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL t=%0.3f ns: %s (dout=%0d done=%b)", $realtime, what, dout, done);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  function automatic int ideal(input real vid);
    real code;
    code = $floor((vid + 1.2) / LSB);
    if (code < 0.0) return 0;
    if (code > 1023.0) return 1023;
    return $rtoi(code);
  endfunction

  function automatic bit known(input logic [31:0] v, input int width);
    for (int i = 0; i < width; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  // PORT TABLE MONITORS
  bit watch = 1'b0;                            // rst_n has been low
  bit done_rose = 1'b0;                        // in this period
  real t_dout = -1.0;                          // last dout change
  real t_ready = -1.0;                         // last ready rise

  // Outputs settle through armed and the sequencer's reset within one time step, so they are
  // read 1 ps after each change.
  always @(dout or done or dut.up or dut.dn or dut.eoc)
    if (watch) begin
      #0.001;
      if (!(known(dout, 10) && known(done, 1) && known(dut.up, 9) && known(dut.dn, 9) &&
            known(dut.eoc, 1)))
        fail($sformatf("unknown output of the logic: dout=%b done=%b up=%b dn=%b eoc=%b",
                       dout, done, dut.up, dut.dn, dut.eoc));
    end

  always @(dout) begin
    if (watch && rst_n === 1'b1 && done === 1'b1) fail("dout changed while done was high");
    t_dout = $realtime;
  end

  always @(posedge dut.ready) t_ready = $realtime;

  always @(posedge done)
    if (watch) begin
      if (clks !== 1'b0) fail("done rose while clks was high");
      if (done_rose) fail("done rose twice in one period");
      done_rose = 1'b1;
      if ($realtime - t_dout < GAP_MIN)
        fail($sformatf("done rose %0.3f ns after the last dout change (at least %0.1f)",
                       $realtime - t_dout, GAP_MIN));
      if ($realtime - t_ready < GAP_MIN)
        fail($sformatf("done rose %0.3f ns after the last ready edge (at least %0.1f)",
                       $realtime - t_ready, GAP_MIN));
    end

  always @(negedge done)
    if (watch && clks !== 1'b1 && rst_n !== 1'b0) fail("done fell with clks low and rst_n high");

  always @(posedge clks) begin
    #0.1;
    if (watch) check(done === 1'b0, "done still high 0.1 ns after the clks rise");
    done_rose = 1'b0;
  end

  // PERIODS
  real period = 1000.0;                        // ns

  task automatic run_period(input real vid);
    vinp = V_CM + vid / 2.0;
    vinn = V_CM - vid / 2.0;
    clks = 1'b1;
    #(T_CLKS_HIGH) clks = 1'b0;
    #(period - T_CLKS_HIGH);
    periods++;
  endtask

  task automatic expect_code(input real vid, input string what);
    run_period(vid);
    check(done === 1'b1, $sformatf("%s: vid %0.6f V, done low at the end of the period", what, vid));
    check(dout === ideal(vid), $sformatf("%s: vid %0.6f V gives %0d, ideal %0d", what, vid, dout,
                                         ideal(vid)));
  endtask

  // checked at the end of a period that must report nothing
  task automatic expect_none(input int kept, input string what);
    check(!done_rose && done === 1'b0, $sformatf("%s: done rose in a period without a code", what));
    check(dout === kept, $sformatf("%s: dout %0d, kept code %0d expected", what, dout, kept));
  endtask

  // A stall at the given decision ends with the next clks rise; it is released 10 ns into the next
  // period, whose conversion must be right.
  task automatic stall_at(input int decision, input real vid, input real next_vid);
    int kept;
    string name;
    name = $sformatf("stall at decision %0d", decision);
    kept = dout;
    fork
      run_period(vid);
      begin
        @(negedge clks) repeat (decision - 1) @(posedge dut.ready);
        stall = 1'b1;
      end
    join
    expect_none(kept, name);
    fork
      expect_code(next_vid, {"conversion after a ", name});
      begin
        #10 stall = 1'b0;
      end
    join
  endtask

  real vid;
  integer random_state = 20261225;

  initial begin
    // POWER-UP WITH CLKS IDLE LOW
    #1 rst_n = 1'b0;
    watch = 1'b1;
    #1 check(dout === 10'd0 && done === 1'b0, "rst_n low clears dout and done");
    #48 rst_n = 1'b1;
    #50 check(dout === 10'd0 && done === 1'b0, "nothing reported after rst_n rose with clks idle low");
    expect_code(0.5 * LSB, "first period after power-up");

    // MID-SCALE AND BOTH ENDS
    expect_code(-0.5 * LSB, "mid-scale");
    expect_code(0.25 * LSB, "mid-scale");
    expect_code(-0.25 * LSB, "mid-scale");
    expect_code(-1.2 + 0.5 * LSB, "low end");
    expect_code(-1.2 + 1.5 * LSB, "low end");
    expect_code(1.2 - 0.5 * LSB, "high end");
    expect_code(1.2 - 1.5 * LSB, "high end");

    // TRANSITIONS
    // Every transition of bits 6 to 9, and one in eight of the finer bits' transitions.
    for (int b = 0; b < 10; b++)
      for (int t = 1 << b; t < 1024; t += 1 << b) begin
        if (b < 6 && (t >> b) % 8 != 1 && t != 512) continue;
        expect_code((t - 512 - 0.5) * LSB, $sformatf("transition %0d/%0d below", t - 1, t));
        expect_code((t - 512 + 0.5) * LSB, $sformatf("transition %0d/%0d above", t - 1, t));
      end

    // EVERY CODE
    for (int c = 0; c < 1024; c++) expect_code((c - 511.5) * LSB, "code centre");
    for (int c = 1023; c >= 0; c -= 37) expect_code((c - 511.5) * LSB, "code centre, downwards");

    // CLIPPED OVER-RANGE
    expect_code(1.2 + 0.5 * LSB, "over-range high");
    expect_code(-1.2 - 0.5 * LSB, "over-range low");
    expect_code(1.5, "over-range high");
    expect_code(-1.5, "over-range low");
    expect_code(1.8, "pins at vdd and vss");
    expect_code(-1.8, "pins at vss and vdd");
    expect_code(-1.2 + 0.5 * LSB, "low end after over-range");

    // RANDOM INPUTS
    // A step of 1.25 uV puts 1875 steps in an LSB, so the half step keeps every input off a code edge.
    repeat (200) begin
      vid = ($itor($random(random_state) % 1000000) + 0.5) * 1.25e-6;
      expect_code(vid, "random input");
    end

    // SLOW SETTING
    speed = 1'b0;
    period = 4000.0;
    expect_code(0.7, "slow setting");
    expect_code(-0.5 * LSB, "slow setting, mid-scale");
    expect_code(0.5 * LSB, "slow setting, mid-scale");
    expect_code(-1.1, "slow setting");
    speed = 1'b1;
    period = 1000.0;
    expect_code(0.3 + 0.3 * LSB, "fast setting after slow");

    // STALLED DECISIONS
    stall_at(1, -0.9, 0.9 + 0.3 * LSB);
    stall_at(6, -0.4, 0.4 + 0.5 * LSB);
    stall_at(10, 1.0, -1.0);

    // RST_N RELEASED WITH CLKS LOW
    // Reset during the third window, released while the decisions still run.
    fork
      run_period(0.6 + 0.3 * LSB);
      begin
        @(negedge clks) repeat (3) @(posedge dut.ready);
        rst_n = 1'b0;
        #1 check(dout === 10'd0 && done === 1'b0, "rst_n low mid-conversion clears dout and done");
        #30 rst_n = 1'b1;
      end
    join
    expect_none(0, "the period in which rst_n was released with clks low");
    expect_code(0.6 + 0.3 * LSB, "first period after rst_n released with clks low");

    // RST_N RELEASED WITH CLKS HIGH
    // The next clks rise comes with rst_n low, and only a clks rise after rst_n rose arms the
    // sequencer, so that period reports nothing.
    expect_code(0.2, "period before rst_n falls");
    rst_n = 1'b0;
    #1 check(dout === 10'd0 && done === 1'b0, "rst_n low after a conversion clears dout and done");
    fork
      run_period(-0.2);
      begin
        #120 rst_n = 1'b1;
      end
    join
    expect_none(0, "the period in which rst_n was released with clks high");
    expect_code(-0.2, "first period after rst_n released with clks high");
    expect_code(0.123, "second period after rst_n released with clks high");

    watch = 1'b0;
    $display("rtl_bench: %0d checks in %0d periods", checks, periods);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
