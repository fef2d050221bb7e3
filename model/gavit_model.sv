// Real-number model of GAVIT around its own SAR logic.
`timescale 1ns / 1ps

// TEXT PARSING
package gavit_model_pkg;

  function automatic bit is_space(input byte c);
    return c == 8'h20 || c == 8'h09 || c == 8'h0d || c == 8'h0a;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Icarus gives functions input ports only, so the splitter is a task.
  // It counts every word in n and keeps the first three.
  task automatic split(input string line, output int n, output string w0, output string w1,
                       output string w2);
    int i, j;
    n = 0;
    i = 0;
    w0 = "";
    w1 = "";
    w2 = "";
    while (i < line.len()) begin
      if (is_space(line[i])) begin
        i++;
        continue;
      end
      j = i;
      while (j < line.len() && !is_space(line[j])) j++;
      case (n)
        0: w0 = line.substr(i, j - 1);
        1: w1 = line.substr(i, j - 1);
        2: w2 = line.substr(i, j - 1);
        default: ;
      endcase
      n++;
      i = j;
    end
  endtask

  // [+-] digits [. digits] [e [+-] digits], with at least one mantissa digit
  function automatic bit is_number(input string s);
    int i, digits;
    i = 0;
    digits = 0;
    if (s.len() == 0) return 0;
    if (s[i] == "+" || s[i] == "-") i++;
    while (i < s.len() && is_digit(s[i])) begin
      i++;
      digits++;
    end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && is_digit(s[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      digits = 0;
      while (i < s.len() && is_digit(s[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == s.len();
  endfunction

  // unsigned, at most 9 digits
  function automatic bit is_count(input string s);
    if (s.len() == 0 || s.len() > 9) return 0;
    for (int i = 0; i < s.len(); i++) if (!is_digit(s[i])) return 0;
    return 1;
  endfunction

endpackage

module gavit_model #(
    parameter string PARAMS_FILE = ""  // empty: the file named by +params=FILE
) (
    input  real        vinp,           // V
    input  real        vinn,           // V
    input  logic       clks,           // high samples, the fall is the sampling instant
    input  logic       speed,          // 1 fast window, 0 slow window
    input  logic       rst_n,
    input  logic       stall,          // holds the comparator undecided
    output logic [9:0] dout,
    output logic       done
);
  import gavit_model_pkg::*;

  localparam real LSB = 2.4 / 1024.0;          // V
  localparam real K_B = 1.380649e-23;          // J/K
  localparam real PI = 3.14159265358979323846;

  // TIMING (tt, extracted comparator and ready detector)
  localparam real T_WIN_FAST = 15.6;           // ns, README fast-setting window at 2.0 uA
  localparam real T_WIN_SLOW = 75.0;           // ns, README slow-setting window
  localparam real T_DEC = 2.31;                // ns, README comparator decision at 0.5 LSB
  localparam real T_NAND_READY = 1.055;        // ns, datasheet ready_nand_ready
  localparam real T_REARM = 0.742;             // ns, datasheet ready_rearm
  localparam real T_SLOPE = 2.0;               // ns, the source's slope is taken over this interval

  // SOURCES OF THE TWO SETTINGS
  localparam real R_SOURCE_FAST = 500.0;       // ohm, 1 MS/s
  localparam real R_SOURCE_SLOW = 5000.0;      // ohm, 250 kS/s

  // PARAMETERS
  real k;                                      // Ctot / (Ctot + Ctop_parasitic)
  real c_side_pf;                              // sampled capacitance of one side
  real temp_c;
  real w_up[9];                                // LSB, nominal 2^i
  real w_dn[9];                                // LSB, nominal 2^i
  real offset_mv;                              // at the comparator's own pins
  real noise_uv_rms;                           // at the comparator's own pins, .noise estimate
  real residual_frac;                          // unsettled share of the last DAC step
  real t_ap0_ns;                               // tracking delay of the sampled charge at vid = 0
  real t_ap1_ns_per_v;                         // its change with vid
  real t_ap2_ns_per_v2;                        // and with vid^2
  real g_pin_ns;                               // each input pin's conductance while tracking
  integer seed;
  bit loaded = 1'b0;

  localparam int NPAR = 29;
  function automatic string par_name(input int i);
    if (i == 0) return "k";
    if (i == 1) return "c_side_pf";
    if (i == 2) return "temp_c";
    if (i >= 3 && i <= 11) return $sformatf("w_up_%0d", 11 - i);
    if (i >= 12 && i <= 20) return $sformatf("w_dn_%0d", 20 - i);
    if (i == 21) return "offset_mv";
    if (i == 22) return "noise_uv_rms";
    if (i == 23) return "residual_frac";
    if (i == 24) return "t_ap0_ns";
    if (i == 25) return "t_ap1_ns_per_v";
    if (i == 26) return "t_ap2_ns_per_v2";
    if (i == 27) return "g_pin_ns";
    return "seed";
  endfunction

  // Every name once, nothing else, and only numbers: any other file stops the run.
  task automatic read_params(input string file);
    int fd, n, line_number, index;
    string line, name, value, extra;
    real given[NPAR];
    bit seen[NPAR];
    for (int i = 0; i < NPAR; i++) seen[i] = 1'b0;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "gavit_model: cannot open the parameter file '%s'", file);
    line_number = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      line_number++;
      split(line, n, name, value, extra);
      if (n == 0 || name[0] == "#") continue;
      if (n != 2)
        $fatal(1, "gavit_model: %s line %0d: expected 'name value', read '%s'", file, line_number, line);
      index = -1;
      for (int i = 0; i < NPAR; i++) if (name == par_name(i)) index = i;
      if (index < 0) $fatal(1, "gavit_model: %s line %0d: unknown name '%s'", file, line_number, name);
      if (seen[index]) $fatal(1, "gavit_model: %s line %0d: '%s' given twice", file, line_number, name);
      if (name == "seed" ? !is_count(value) : !is_number(value))
        $fatal(1, "gavit_model: %s line %0d: garbled value '%s' for %s", file, line_number, value, name);
      given[index] = value.atoreal();
      seen[index] = 1'b1;
    end
    $fclose(fd);
    for (int i = 0; i < NPAR; i++)
      if (!seen[i]) $fatal(1, "gavit_model: %s: no value for '%s'", file, par_name(i));

    k = given[0];
    c_side_pf = given[1];
    temp_c = given[2];
    for (int i = 0; i < 9; i++) begin
      w_up[i] = given[11 - i];
      w_dn[i] = given[20 - i];
    end
    offset_mv = given[21];
    noise_uv_rms = given[22];
    residual_frac = given[23];
    t_ap0_ns = given[24];
    t_ap1_ns_per_v = given[25];
    t_ap2_ns_per_v2 = given[26];
    g_pin_ns = given[27];
    seed = $rtoi(given[28]);

    if (k <= 0.0) $fatal(1, "gavit_model: %s: k must be above 0", file);
    if (c_side_pf <= 0.0) $fatal(1, "gavit_model: %s: c_side_pf must be above 0", file);
    if (temp_c <= -273.15) $fatal(1, "gavit_model: %s: temp_c is not above absolute zero", file);
    if (noise_uv_rms < 0.0) $fatal(1, "gavit_model: %s: noise_uv_rms must not be negative", file);
  endtask

  // NOISE DRAWS (splitmix64, Box-Muller)
  logic [63:0] state;
  function real uniform();                     // in (0, 1)
    logic [63:0] z;
    state = state + 64'h9E3779B97F4A7C15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    // $itor would read the top word as signed, so the 53 bits are cast whole.
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  real spare;
  bit have_spare = 1'b0;
  function real gauss();                       // N(0, 1)
    real radius, angle;
    if (have_spare) begin
      have_spare = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    have_spare = 1'b1;
    return radius * $cos(angle);
  endfunction

  initial begin
    string file;
    file = PARAMS_FILE;
    if (file == "" && !$value$plusargs("params=%s", file))
      $fatal(1, "gavit_model: no parameter file (PARAMS_FILE or +params=FILE)");
    read_params(file);
    state = 64'(seed);
    loaded = 1'b1;
  end

  // LOGIC
  logic ready = 1'b0;
  logic dec = 1'b0;                            // not outp, low while the comparator is reset
  wire [8:0] up, dn;
  wire eoc;
  gavit_sar sar (.ready, .dec, .clks, .rst_n, .up, .dn, .eoc, .dout, .done);

  // S = sum_i (up_i * w_up_i - dn_i * w_dn_i), in LSB
  function real dac_sum();
    real sum;
    sum = 0.0;
    for (int i = 0; i < 9; i++)
      sum += (up[i] === 1'b1 ? w_up[i] : 0.0) - (dn[i] === 1'b1 ? w_dn[i] : 0.0);
    return sum;
  endfunction

  // SOURCE SLOPE
  // A moving source is driven as its values on a grid that holds the sampling instant and the
  // instant T_SLOPE before it. The source's changes of the last 10 ns are kept, with the latest
  // change older than that, so that its value T_SLOPE before the clks fall can be looked up.
  real history_vid[$];                         // V
  realtime history_time[$];                    // ns
  always @(vinp or vinn) begin
    history_vid.push_back(vinp - vinn);
    history_time.push_back($realtime);
    while (history_time.size() > 1 && history_time[1] <= $realtime - 10.0) begin
      void'(history_vid.pop_front());
      void'(history_time.pop_front());
    end
  end

  // vinp - vinn as it was at time t (the oldest change kept when none is that old)
  function real vid_at(input realtime t);
    real v;
    v = history_vid.size() > 0 ? history_vid[0] : vinp - vinn;
    foreach (history_time[i]) if (history_time[i] <= t + 1e-6) v = history_vid[i];
    return v;
  endfunction

  // SAMPLING, COMPARATOR AND READY DETECTOR
  real vid;                                    // V, at the clks fall
  real slope;                                  // V/ns
  real t_ap;                                   // ns
  real r_source;                               // ohm
  real vid_s;                                  // V
  real s_now;                                  // LSB
  real s_previous;                             // LSB, at the previous decision
  real v_dac;                                  // V
  real v_cmp;                                  // V, topn - topp

  // The conversion of one period runs until eoc, or until the next clks rise ends it.
  int unsigned periods = 0;
  always @(posedge clks) begin
    periods++;
    ready = 1'b0;
    dec = 1'b0;
  end

  always @(negedge clks) if (loaded) begin
    int unsigned this_period;
    this_period = periods;

    // vid = vinp - vinn,  dvid/dt = (vid - vid(t - T_SLOPE)) / T_SLOPE
    vid = vinp - vinn;
    slope = (vid - vid_at($realtime - T_SLOPE)) / T_SLOPE;
    // t_ap = t_ap0 + t_ap1 vid + t_ap2 vid^2
    t_ap = t_ap0_ns + t_ap1_ns_per_v * vid + t_ap2_ns_per_v2 * vid * vid;
    // r_s = 500 ohm at speed 1, 5 kohm at speed 0: the setting's source carries the pins' current
    r_source = speed ? R_SOURCE_FAST : R_SOURCE_SLOW;
    // vid_s = vid (1 - r_s g_pin) - t_ap dvid/dt + n_ktc,  n_ktc ~ N(0, sqrt(2 k_B T / C_side))
    vid_s = vid * (1.0 - r_source * g_pin_ns * 1e-9) - t_ap * slope
            + $sqrt(2.0 * K_B * (temp_c + 273.15) / (c_side_pf * 1e-12)) * gauss();
    s_previous = 0.0;

    // first window
    if (speed) #(T_WIN_FAST);
    else #(T_WIN_SLOW);

    while (periods == this_period) begin
      // A metastable decision never raises ready; the next clks rise ends the conversion.
      wait (stall !== 1'b1 || periods != this_period);
      if (periods != this_period) break;
      #(T_DEC);
      if (periods != this_period) break;

      s_now = dac_sum();
      // v_dac = lsb * (S - residual_frac * (S - S_previous))
      v_dac = LSB * (s_now - residual_frac * (s_now - s_previous));
      // v_cmp = k * (vid_s - v_dac)
      v_cmp = k * (vid_s - v_dac);
      // dec = (v_cmp - v_os + n_cmp > 0),  v_os = offset_mv * 1e-3,  n_cmp ~ N(0, noise_uv_rms * 1e-6)
      dec = (v_cmp - offset_mv * 1e-3 + noise_uv_rms * 1e-6 * gauss()) > 0.0;
      s_previous = s_now;

      // window from the NAND's rise to clkc's fall
      #(T_NAND_READY);
      if (periods != this_period) break;
      ready = 1'b1;
      if (speed) #(T_WIN_FAST - T_NAND_READY);
      else #(T_WIN_SLOW - T_NAND_READY);
      if (periods != this_period) break;

      // comparator reset
      ready = 1'b0;
      dec = 1'b0;
      if (eoc === 1'b1) break;
      #(T_REARM);
    end
  end

endmodule
