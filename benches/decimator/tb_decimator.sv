`timescale 1ns/1ps

module tb_decimator;

  // about eight edges of reset and synchroniser, and the last word's strobe within the run
  localparam int WORDS = 100;
  localparam int EDGES = 128 * WORDS + 12;
  localparam real PI = 3.141592653589793;

  logic        phi1 = 1'b0;
  logic        rst_n;
  real         u = 0.0;
  logic        bit_out;
  logic        bit_in;
  logic [23:0] word;
  logic        word_valid;

  integer bits_file, words_file, edge_count = 0;
  reg [1023:0] bits_path, words_path;

  ambef_model model (.phi1(phi1), .rst_n(rst_n), .u(u), .bit_out(bit_out));

  // bit_out may change in the very time step of phi1 rising, so it reaches the decimator 5 ns
  // later, as the modulator's own latch delay would
  assign #5 bit_in = bit_out;

  ambef_sinc3 dut (.phi1(phi1), .rst_n(rst_n), .bit_in(bit_in), .word(word), .word_valid(word_valid));

  // phi1 as the transistor benches drive it: 188.3 ns high in 390.625 ns
  always begin
    #202.325 phi1 = 1'b1;
    #188.3 phi1 = 1'b0;
  end

  // test input: four DC steps of eight words, then a 1 kHz sine
  always @(negedge phi1) begin
    if (edge_count < 8 * 128 * 1) u = 0.5;
    else if (edge_count < 8 * 128 * 2) u = -0.7;
    else if (edge_count < 8 * 128 * 3) u = 0.7;
    else if (edge_count < 8 * 128 * 4) u = -0.2;
    else u = 0.6 * $sin(2.0 * PI * 1.0e3 * $realtime * 1.0e-9);
  end

  // every edge's bit and reset, and every strobe, as the registers see them before the edge
  always @(posedge phi1) begin
    edge_count = edge_count + 1;
    $fdisplay(bits_file, "%0d %b %b", edge_count, rst_n, bit_in);
    if (word_valid !== 1'b0) $fdisplay(words_file, "%0d %b %b", edge_count, word_valid, word);
  end

  initial begin
    if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path))
      $fatal(1, "tb_decimator: +bits=FILE and +words=FILE are required");
    bits_file = $fopen(bits_path, "w");
    words_file = $fopen(words_path, "w");
    if (bits_file == 0 || words_file == 0) $fatal(1, "tb_decimator: cannot open the output files");

    // reset from power-up, released after 2 us as in the transistor benches
    #1 rst_n = 1'b0;
    #1999 rst_n = 1'b1;

    wait (edge_count == EDGES);
    #1;
    $fdisplay(bits_file, "end %0d", edge_count);
    $fdisplay(words_file, "end %0d", edge_count);
    $fclose(bits_file);
    $fclose(words_file);
    $finish;
  end

endmodule
