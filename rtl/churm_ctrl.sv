// Churm control register

module churm_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [4:0] data,
  output logic [3:0] CODE,
  output logic       RANGE
);

  // CODE and RANGE come straight from flip-flops, because the DAC and the
  // range switches must never see a decoding glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      RANGE <= 1'b0;
      CODE  <= 4'd8;
    end else if (we) begin
      RANGE <= data[4];
      CODE  <= data[3:0];
    end
  end

endmodule
