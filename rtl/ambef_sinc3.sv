// word is two's complement, but no port is declared signed, because OpenSTA rejects a signed
// port in the synthesised netlist
module ambef_sinc3 (
    input  logic        phi1,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [23:0] word,
    output logic        word_valid
);

  localparam int WIDTH = 24;
  localparam logic [WIDTH-1:0] PLUS_ONE = 1;
  localparam logic [WIDTH-1:0] MINUS_ONE = {WIDTH{1'b1}};

  logic [1:0] reset_sync;
  logic       core_rst_n;

  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] sum1, sum2, sum3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [6:0]       phase;
  logic             last;

  // reset synchroniser
  always_ff @(posedge phi1 or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign core_rst_n = reset_sync[1];

  // integrators at the bit rate
  // the adders wrap modulo 2^24, which the combs undo because every word fits in 24 bits
  assign sum1 = integrator1 + (bit_in ? PLUS_ONE : MINUS_ONE);
  assign sum2 = integrator2 + sum1;
  assign sum3 = integrator3 + sum2;

  // combs at the word rate, one word of delay each
  assign comb1 = sum3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  assign last = &phase;

  always_ff @(posedge phi1 or negedge core_rst_n) begin
    if (!core_rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      phase       <= '0;
      delay1      <= '0;
      delay2      <= '0;
      delay3      <= '0;
      word        <= '0;
      word_valid  <= 1'b0;
    end else begin
      integrator1 <= sum1;
      integrator2 <= sum2;
      integrator3 <= sum3;
      phase       <= phase + 7'd1;
      word_valid  <= last;
      if (last) begin
        delay1 <= sum3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
      end
    end
  end

endmodule
