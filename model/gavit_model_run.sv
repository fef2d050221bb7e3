// Run driver of the real-number model: a list of inputs in, one code per input out.
`timescale 1ns / 1ps
module gavit_model_run;
  import gavit_model_pkg::*;

  localparam real T_CLKS_HIGH = 250.0;         // ns
  localparam real V_CM = 0.9;                  // V
  localparam int NO_CODE = 1024;               // done did not rise in the period
  localparam real T_STEP = 0.5;                // ns, grid of a moving source before the clks fall
  localparam int RAMP_STEPS = 8;               // its last RAMP_STEPS * T_STEP of tracking

  real vinp = V_CM, vinn = V_CM;
  logic clks = 1'b0, speed = 1'b1, rst_n = 1'bx, stall = 1'b0;
  wire [9:0] dout;
  wire done;
  gavit_model dut (.vinp, .vinn, .clks, .speed, .rst_n, .stall, .dout, .done);

  real vid[$];
  real slope[$];                               // V/ns at the clks fall

  task automatic drive(input real v);
    vinp = V_CM + v / 2.0;
    vinn = V_CM - v / 2.0;
  endtask

  initial begin
    string inputs_file, codes_file, speed_text, line, w0, w1, w2;
    int fd, n, line_number;
    real period;

    // PLUSARGS
    if (!$value$plusargs("inputs=%s", inputs_file)) $fatal(1, "gavit_model_run: no +inputs=FILE");
    if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "gavit_model_run: no +codes=FILE");
    speed_text = "1";
    void'($value$plusargs("speed=%s", speed_text));
    if (speed_text == "1") speed = 1'b1;
    else if (speed_text == "0") speed = 1'b0;
    else $fatal(1, "gavit_model_run: +speed=%s, expected 1 or 0", speed_text);
    period = speed ? 1000.0 : 4000.0;

    // INPUTS
    fd = $fopen(inputs_file, "r");
    if (fd == 0) $fatal(1, "gavit_model_run: cannot open the inputs file '%s'", inputs_file);
    line_number = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      line_number++;
      split(line, n, w0, w1, w2);
      if (n == 0 || w0[0] == "#") continue;
      // vid in V, and optionally its slope dvid/dt at the sampling instant in V/s
      if (n > 2 || !is_number(w0) || (n == 2 && !is_number(w1)))
        $fatal(1, "gavit_model_run: %s line %0d: expected vid and an optional slope, read '%s'",
               inputs_file, line_number, line);
      vid.push_back(w0.atoreal());
      slope.push_back(n == 2 ? w1.atoreal() * 1e-9 : 0.0);
    end
    $fclose(fd);
    if (vid.size() == 0) $fatal(1, "gavit_model_run: %s holds no input", inputs_file);

    fd = $fopen(codes_file, "w");
    if (fd == 0) $fatal(1, "gavit_model_run: cannot write the codes file '%s'", codes_file);

    // POWER-ON RESET
    #1 rst_n = 1'b0;
    #49 rst_n = 1'b1;
    #50;

    // ONE PERIOD AN INPUT
    // A moving source follows vid + slope (t - t_s) over the last steps before the clks fall at t_s.
    foreach (vid[i]) begin
      drive(vid[i] - slope[i] * RAMP_STEPS * T_STEP);
      clks = 1'b1;
      #(T_CLKS_HIGH - RAMP_STEPS * T_STEP);
      for (int j = RAMP_STEPS - 1; j >= 0; j--) begin
        #(T_STEP) drive(vid[i] - slope[i] * j * T_STEP);
      end
      clks = 1'b0;
      #(period - T_CLKS_HIGH);
      // done still holds this period's state until the next clks rise
      $fdisplay(fd, "%0d", done === 1'b1 ? dout : NO_CODE);
    end
    $fclose(fd);
    $finish;
  end
endmodule
