// Control register for d_cosim

`timescale 1ns / 1ps

// Pack the bus into one input vector and the outputs into one output
// vector, because Verilator's vlnggen reorders separate ports.
module churm_ctrl_cosim (
  input  logic [7:0] bus,
  output logic [4:0] pins
);

  churm_ctrl ctrl (
    .clk   (bus[7]),
    .rst_n (bus[6]),
    .we    (bus[5]),
    .data  (bus[4:0]),
    .CODE  (pins[3:0]),
    .RANGE (pins[4])
  );

endmodule
