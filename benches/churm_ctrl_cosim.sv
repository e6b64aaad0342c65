// Control register for d_cosim

`timescale 1ns / 1ps

// Pack the bus into one input vector and the outputs into one output
// vector, because Verilator's vlnggen reorders separate ports.
module churm_ctrl_cosim (
  input  logic [8:0] bus,
  output logic [5:0] pins
);

  churm_ctrl ctrl (
    .clk   (bus[8]),
    .rst_n (bus[7]),
    .we    (bus[6]),
    .data  (bus[5:0]),
    .CODE  (pins[3:0]),
    .RANGE (pins[4]),
    .PD    (pins[5])
  );

endmodule
