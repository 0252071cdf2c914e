`timescale 1ns/1ps

module ambef_model (
  input  logic phi1,
  input  logic rst_n,
  input  real  u,
  output logic bit_out
);

  localparam real K = 0.25;
  localparam int ROWS = 512;
  localparam int LINE = 4096;
  localparam int ERROR = 0;
  localparam int SETTLE = 1;
  localparam int HOLD = 2;

  // capacitors, F
  real vfs;
  real cu_p, cu_n, cr_p, cr_n, cb_p, cb_n, cpar_p, cpar_n;
  real cf_p[3], cf_n[3];

  // loop coefficients fitted to the transistor loop's held errors
  real loop_k, loop_k_input, loop_a1, loop_a2;

  // ota_error (vod, vid), settle (step, residual) and hold (amplitude, residual)
  real curve_x[3][ROWS], curve_y[3][ROWS];
  int  rows[3];

  real cmp_offset_v, cmp_attenuation;
  real noise_compute_v2, noise_hold_v2, noise_input_v2;
  int  seed;

  real ratio[3];
  // each Cf as the sides' mean, and the ring's mean
  real cf[3];
  real cf_ring;
  real loaded[3][ROWS];
  real deviation_input, deviation_compute, deviation_hold;

  // loop state: held errors, and their samples on Cb and the comparator copy
  real s_last, s_before;
  real h_last, h_before;
  int  cycle;

  // last cycle's values for the testbench's trace
  real held, sampled, decided;

  // parameter file

  string params_path;
  string seen[$];
  string words[$];
  int    line_number;

  task automatic refuse(input string message);
    $fatal(1, "%s: line %0d: %s", params_path, line_number, message);
  endtask

  task automatic refuse_file(input string message);
    $fatal(1, "%s: %s", params_path, message);
  endtask

  // codes, because Icarus reads "\r" as a plain r
  function automatic bit is_space(input byte character);
    return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
  endfunction

  task automatic split(input string line);
    int start;
    bit comment;
    words.delete();
    start = -1;
    comment = 0;
    for (int i = 0; i <= line.len() && !comment; i++) begin
      comment = i < line.len() && line[i] == "#";
      if (i == line.len() || comment || is_space(line[i])) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  task automatic number(input string word, output real value);
    string rest;
    if ($sscanf(word, "%f%s", value, rest) != 1)
      refuse($sformatf("'%s' is not a number", word));
  endtask

  function automatic bit was_seen(input string key);
    string other;
    foreach (seen[i]) begin
      other = seen[i];
      if (other == key) return 1;
    end
    return 0;
  endfunction

  task automatic add_row(input string key, input int curve, input real x, input real y);
    int row;
    row = rows[curve];
    if (row == ROWS) refuse($sformatf("more than %0d %s rows", ROWS, key));
    if (row > 0 && x <= curve_x[curve][row - 1])
      refuse($sformatf("%s rows must have strictly ascending first values", key));
    curve_x[curve][row] = x;
    curve_y[curve][row] = y;
    rows[curve] = row + 1;
  endtask

  task automatic set_scalar(input string key, input real value, output bit known);
    known = 1;
    if      (key == "vfs")              vfs = value;
    else if (key == "cu_p")             cu_p = value;
    else if (key == "cu_n")             cu_n = value;
    else if (key == "cr_p")             cr_p = value;
    else if (key == "cr_n")             cr_n = value;
    else if (key == "cb_p")             cb_p = value;
    else if (key == "cb_n")             cb_n = value;
    else if (key == "cf0_p")            cf_p[0] = value;
    else if (key == "cf0_n")            cf_n[0] = value;
    else if (key == "cf1_p")            cf_p[1] = value;
    else if (key == "cf1_n")            cf_n[1] = value;
    else if (key == "cf2_p")            cf_p[2] = value;
    else if (key == "cf2_n")            cf_n[2] = value;
    else if (key == "cpar_p")           cpar_p = value;
    else if (key == "cpar_n")           cpar_n = value;
    else if (key == "loop_k")           loop_k = value;
    else if (key == "loop_k_input")     loop_k_input = value;
    else if (key == "loop_a1")          loop_a1 = value;
    else if (key == "loop_a2")          loop_a2 = value;
    else if (key == "cmp_offset_v")     cmp_offset_v = value;
    else if (key == "cmp_attenuation")  cmp_attenuation = value;
    else if (key == "noise_compute_v2") noise_compute_v2 = value;
    else if (key == "noise_hold_v2")    noise_hold_v2 = value;
    else if (key == "noise_input_v2")   noise_input_v2 = value;
    else known = 0;
  endtask

  task automatic read_params();
    int    file;
    reg    [8*LINE-1:0] buffer;
    string line, key, rest;
    string required[$];
    real   x, y;
    bit    known;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "ambef_model: no +params=FILE");
    file = $fopen(params_path, "r");
    if (file == 0) $fatal(1, "%s: cannot open", params_path);

    line_number = 0;
    for (int curve = 0; curve < 3; curve++) rows[curve] = 0;
    // Icarus 12 reads lines only into a vector
    while ($fgets(buffer, file) > 0) begin
      line_number++;
      line = buffer;
      if (line.len() == LINE && line[LINE - 1] != 8'h0a)
        refuse($sformatf("longer than %0d characters", LINE));
      split(line);
      if (words.size() > 0) begin
        key = words[0];
        if (key == "ota_error" || key == "settle" || key == "hold") begin
          if (words.size() != 3) refuse($sformatf("expected '%s X Y'", key));
          number(words[1], x);
          number(words[2], y);
          add_row(key, key == "ota_error" ? ERROR : key == "settle" ? SETTLE : HOLD, x, y);
        end else begin
          if (was_seen(key)) refuse($sformatf("'%s' is given twice", key));
          seen.push_back(key);
          if (words.size() != 2) refuse($sformatf("expected '%s VALUE'", key));
          if (key == "seed") begin
            if ($sscanf(words[1], "%d%s", seed, rest) != 1)
              refuse($sformatf("'%s' is not a whole number", words[1]));
          end else begin
            number(words[1], x);
            set_scalar(key, x, known);
            if (!known) refuse($sformatf("unknown key '%s'", key));
          end
        end
      end
    end
    $fclose(file);

    // whole file
    required = '{"vfs", "cu_p", "cu_n", "cr_p", "cr_n", "cb_p", "cb_n", "cf0_p", "cf0_n",
                 "cf1_p", "cf1_n", "cf2_p", "cf2_n", "cpar_p", "cpar_n", "loop_k",
                 "loop_k_input", "loop_a1", "loop_a2", "cmp_offset_v", "cmp_attenuation",
                 "noise_compute_v2", "noise_hold_v2", "noise_input_v2", "seed"};
    foreach (required[i]) begin
      key = required[i];
      if (!was_seen(key)) refuse_file($sformatf("no '%s' line", key));
    end
    if (rows[ERROR] < 2) refuse_file("fewer than 2 ota_error rows");
    if (rows[SETTLE] < 1) refuse_file("no settle row");
    if (rows[HOLD] < 1) refuse_file("no hold row");
    if (!(vfs > 0)) refuse_file("vfs must be positive");
    for (int j = 0; j < 3; j++)
      if (!(cf_p[j] > 0 && cf_n[j] > 0)) refuse_file("every Cf must be positive");
    if (!(loop_k > 0)) refuse_file("loop_k must be positive");
    if (noise_compute_v2 < 0 || noise_hold_v2 < 0 || noise_input_v2 < 0)
      refuse_file("a noise variance is negative");
  endtask

  // curves

  // the end segments run on past the first and last rows
  function int segment(input int curve, input real x);
    int low, high, middle;
    low = 0;
    high = rows[curve] - 2;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (x > curve_x[curve][middle]) low = middle;
      else high = middle - 1;
    end
    return low;
  endfunction

  function bit in_segment(input int curve, input int part, input real x);
    return (part == 0 || x >= curve_x[curve][part])
           && (part == rows[curve] - 2 || x <= curve_x[curve][part + 1]);
  endfunction

  // clamped at the ends
  function real residual(input int curve, input real x);
    int i;
    if (x <= curve_x[curve][0]) return curve_y[curve][0];
    if (x >= curve_x[curve][rows[curve] - 1]) return curve_y[curve][rows[curve] - 1];
    i = segment(curve, x);
    return curve_y[curve][i] + (x - curve_x[curve][i]) * (curve_y[curve][i + 1] - curve_y[curve][i])
           / (curve_x[curve][i + 1] - curve_x[curve][i]);
  endfunction

  // segment of the static curve whose values of s + ratio*e(s) bracket x, end segments run on
  function int bracket(input int cap, input real x);
    int low, high, middle;
    low = 0;
    high = rows[ERROR] - 2;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (x > loaded[cap][middle]) low = middle;
      else high = middle - 1;
    end
    return low;
  endfunction

  // noise
  // ngspice's trnoise can't be seeded, so the noise is drawn here from the seed in the file.
  // Its variances are estimates from .noise of each phase's configuration.
  function real gaussian(input real deviation);
    if (deviation == 0.0) return 0.0;
    return deviation * $itor($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  initial begin
    read_params();

    // capacitance at a summing node over Cf(n), mean of the sides, by feedback cap
    for (int j = 0; j < 3; j++)
      ratio[j] = 0.5 * (cu_p + cr_p + cb_p + cf_p[(j + 1) % 3] + cf_p[j] + cpar_p) / cf_p[j]
               + 0.5 * (cu_n + cr_n + cb_n + cf_n[(j + 1) % 3] + cf_n[j] + cpar_n) / cf_n[j];

    cf_ring = 0.0;
    for (int j = 0; j < 3; j++) begin
      cf[j] = 0.5 * (cf_p[j] + cf_n[j]);
      cf_ring = cf_ring + cf[j] / 3.0;
    end

    // s + ratio*e(s) at each row, which must rise for the static solution to be unique
    for (int j = 0; j < 3; j++)
      for (int row = 0; row < rows[ERROR]; row++) begin
        loaded[j][row] = curve_x[ERROR][row] + ratio[j] * curve_y[ERROR][row];
        if (row > 0 && loaded[j][row] <= loaded[j][row - 1])
          $fatal(1, "%s: ota_error row %0d: the loaded output s + ratio*e(s) falls", params_path,
                 row + 1);
      end

    deviation_input = $sqrt(noise_input_v2);
    deviation_compute = $sqrt(noise_compute_v2);
    deviation_hold = $sqrt(noise_hold_v2);
  end

  // one cycle a phi1 edge: compute in phi2, then hold in the phi1 that ends here

  always @(posedge phi1 or negedge rst_n) begin
    int  j, part;
    real c, d, u_v, w, linear, gradient, s, h;
    real input_noise, compute_noise, hold_noise;

    if (!rst_n) begin
      s_last = 0.0;
      s_before = 0.0;
      h_last = 0.0;
      h_before = 0.0;
      cycle = 0;
      held = 0.0;
      sampled = 0.0;
      decided = 0.0;
      bit_out <= 1'b0;
    end else begin
      // feedback cap j, chop c
      j = cycle % 3;
      c = (cycle % 2 == 0) ? 1.0 : -1.0;

      // noise, drawn in a fixed order
      input_noise = gaussian(deviation_input);
      compute_noise = gaussian(deviation_compute);
      hold_noise = gaussian(deviation_hold);
      u_v = u * vfs + input_noise;

      // decision
      // The comparator network is a passive copy of the summing network that holds the hold
      // samples h. Its weights are taken as exact.
      w = u - c * (2.0 * h_last + h_before) / (K * vfs) + cmp_offset_v * cmp_attenuation / vfs;
      d = (w >= 0.0) ? 1.0 : -1.0;

      // linear part of the loop
      // loop_k_input scales the input, loop_k the DAC step, loop_a1 the Cb path (2 s[n-1]) and
      // loop_a2 the charge of Cf(n-2) (s[n-2]). They are fitted to the transistor loop, so they
      // carry the capacitor ratios, the ota's gain, the settling and hold residuals and the
      // switches' charge, one value a path over the ring of three.
      // The fit averages the three Cf of the ring; each Cf's own deviation from that mean, from the
      // kit's capacitor mismatch, scales the charge that it turns into s, and Cf(n-2) brings its
      // own value into the s[n-2] path.
      linear = (cf_ring / cf[j]) * (c * (loop_k_input * u_v - loop_k * d * vfs) - loop_a1 * h_last)
               - loop_a2 * (cf[(j + 1) % 3] / cf[j]) * s_before;

      // static error of the ota
      // The curve is the ota's offset and its bend over the swing. Its slope over the fitted loop's
      // held errors has been taken out, because the coefficients already hold that slope.
      // s + ratio*e(s) = linear, which rises with s, is solved on the segment whose ends bracket it
      part = bracket(j, linear);
      gradient = (curve_y[ERROR][part + 1] - curve_y[ERROR][part])
                 / (curve_x[ERROR][part + 1] - curve_x[ERROR][part]);
      s = (linear - ratio[j] * (curve_y[ERROR][part] - gradient * curve_x[ERROR][part]))
          / (1.0 + ratio[j] * gradient);

      // settling from the output short, less the part that the coefficients hold
      s = s * (1.0 - residual(SETTLE, s < 0.0 ? -s : s));
      s = s + compute_noise;

      // hold: Cb and the comparator copy sample s, residual referred in the same way
      h = s * (1.0 - residual(HOLD, s < 0.0 ? -s : s)) + hold_noise;
      s_before = s_last;
      s_last = s;
      h_before = h_last;
      h_last = h;

      held = s;
      sampled = h;
      decided = w;
      bit_out <= (d > 0.0);
      cycle++;
    end
  end

endmodule
