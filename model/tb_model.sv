`timescale 1ns/1ps

module tb_model;

  localparam real PERIOD_NS = 390.625;
  localparam real FS_HZ = 2.56e6;
  localparam real PI = 3.14159265358979323846;

  logic phi1 = 1'b0;
  logic rst_n = 1'b0;
  real  u = 0.0;
  logic bit_out;

  ambef_model dut (.phi1(phi1), .rst_n(rst_n), .u(u), .bit_out(bit_out));

  always #(PERIOD_NS / 2) phi1 = ~phi1;

  // plusargs, refused unless the whole value parses
  function automatic real real_arg(input string name);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "tb_model: no +%s=VALUE", name);
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "tb_model: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int count_arg(input string name);
    string text, rest;
    int value;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "tb_model: no +%s=N", name);
    if ($sscanf(text, "%d%s", value, rest) != 1 || value < 1)
      $fatal(1, "tb_model: +%s=%s is not a positive whole number", name, text);
    return value;
  endfunction

  initial begin
    string out_path, trace_path;
    int    out, trace, cycles;
    bit    sine;
    real   level, amplitude, frequency;

    sine = $test$plusargs("amplitude=");
    if (sine == $test$plusargs("dc="))
      $fatal(1, "tb_model: give either +dc=U or +amplitude=A with +frequency=F");
    if (sine) begin
      amplitude = real_arg("amplitude");
      frequency = real_arg("frequency");
    end else begin
      level = real_arg("dc");
    end
    cycles = count_arg("cycles");

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_model: no +out=FILE");
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "tb_model: cannot write %s", out_path);
    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "tb_model: cannot write %s", trace_path);
      $fdisplay(trace, "cycle u s h w bit");
    end

    // reset for two edges, released between edges so that the next edge is cycle 0
    repeat (2) @(posedge phi1);
    @(negedge phi1) rst_n = 1'b1;

    for (int n = 0; n < cycles; n++) begin
      u = sine ? amplitude * $sin(2.0 * PI * frequency * n / FS_HZ) : level;
      @(posedge phi1);
      @(negedge phi1);
      $fdisplay(out, "%0d", bit_out);
      if (trace != 0)
        $fdisplay(trace, "%0d %.17e %.17e %.17e %.17e %0d",
                  n, u, dut.held, dut.sampled, dut.decided, bit_out);
    end

    $fclose(out);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
