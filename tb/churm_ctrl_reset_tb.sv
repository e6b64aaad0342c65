// Control register reset test

`timescale 1ns / 1ps

module churm_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'bx;
  logic       we = 1'bx;
  logic [5:0] data = 6'bx;
  logic [3:0] CODE;
  logic       RANGE;
  logic       PD;

  int unknown = 0;

  churm_ctrl dut (
    .clk  (clk),
    .rst_n(rst_n),
    .we   (we),
    .data (data),
    .CODE (CODE),
    .RANGE(RANGE),
    .PD   (PD)
  );

  // 50 MHz bus clock, started on demand
  always #10 if (clock_on) clk = ~clk;

  task automatic count_unknown(input string what);
    logic [5:0] outputs;
    int found;
    outputs = {PD, RANGE, CODE};
    found = 0;
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) found++;
    end
    $display("%s: CODE %b RANGE %b PD %b, %0d unknown bits", what, CODE, RANGE, PD, found);
    unknown += found;
  endtask

  initial begin
    // assert reset with the clock stopped
    #5;
    rst_n = 1'b0;
    #1;
    count_unknown("reset asserted, clock stopped");

    // run the clock with we and data unknown
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    count_unknown("reset asserted, clock running");

    // release reset with the bus idle
    @(negedge clk);
    we = 1'b0;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    count_unknown("reset released, we low, data unknown");

    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
