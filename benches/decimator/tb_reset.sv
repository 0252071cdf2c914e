`timescale 1ns/1ps

module tb_reset;

  localparam int RUN_EDGES = 3 * 128 + 20;
  localparam int RESET_EDGES = 5;

  logic               phi1;
  logic               rst_n;
  logic               bit_in;
  logic        [23:0] word;
  logic               word_valid;

  logic [15:0] lfsr = 16'hace1;
  integer      edges_since_release = -1;
  logic        checking = 1'b0;
  integer      unknown_bits = 0, checked_samples = 0;

  ambef_sinc3 dut (.phi1(phi1), .rst_n(rst_n), .bit_in(bit_in), .word(word), .word_valid(word_valid));

  // clock unknown for 150 ns after power-up, then 188.3 ns high in 390.625 ns
  initial begin
    #150 phi1 = 1'b0;
    forever begin
      #202.325 phi1 = 1'b1;
      #188.3 phi1 = 1'b0;
    end
  end

  // the bit is unknown until the synchroniser has let the decimator go, then a fixed-seed pattern
  always @(posedge phi1) begin
    if (edges_since_release >= 0) edges_since_release = edges_since_release + 1;
    if (edges_since_release >= 2) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      bit_in <= #5 lfsr[0];
    end
  end

  task automatic count_unknown;
    checked_samples = checked_samples + 1;
    for (int i = 0; i < 24; i++) if ($isunknown(word[i])) unknown_bits = unknown_bits + 1;
    if ($isunknown(word_valid)) unknown_bits = unknown_bits + 1;
  endtask

  always @(posedge phi1) if (checking) count_unknown();
  always @(negedge phi1) if (checking) count_unknown();

  task automatic assert_reset;
    rst_n = 1'b0;
    edges_since_release = -1;
    bit_in = 1'bx;
  endtask

  task automatic release_reset;
    rst_n = 1'b1;
    edges_since_release = 0;
  endtask

  initial begin
    // power-up: reset asserted with the clock running and the bit unknown
    #300 assert_reset();
    @(posedge phi1) checking = 1'b1;
    repeat (RESET_EDGES - 1) @(posedge phi1);
    #100 release_reset();
    repeat (RUN_EDGES) @(posedge phi1);

    // reset asserted again mid-cycle while words are running
    #120 assert_reset();
    repeat (RESET_EDGES) @(posedge phi1);
    #250 release_reset();
    repeat (RUN_EDGES) @(posedge phi1);

    #1;
    $display("unknown_bits = %0d", unknown_bits);
    $display("checked_samples = %0d", checked_samples);
    $finish;
  end

endmodule
