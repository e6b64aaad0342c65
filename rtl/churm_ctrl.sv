// Churm control register

module churm_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [5:0] data,
  output logic [3:0] CODE,
  output logic       RANGE,
  output logic       PD
);

  // CODE, RANGE and PD come straight from flip-flops, because the DAC, the
  // range switches and the power-down switches must never see a decoding glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      PD    <= 1'b0;
      RANGE <= 1'b0;
      CODE  <= 4'd8;
    end else if (we) begin
      PD    <= data[5];
      RANGE <= data[4];
      CODE  <= data[3:0];
    end
  end

endmodule
