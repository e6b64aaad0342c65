// Control register and model testbench

`timescale 1ns / 1ps

module churm_ctrl_tb;

  localparam real HALF_PERIOD = 10.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       we = 1'b0;
  logic [5:0] data = 6'd0;
  logic [3:0] CODE;
  logic       RANGE;
  logic       PD;
  real        iin = 0.0;
  real        iout;

  int      failures = 0;
  realtime last_rise = -1.0;
  real     sweep [2][16];

  churm_ctrl dut (
    .clk  (clk),
    .rst_n(rst_n),
    .we   (we),
    .data (data),
    .CODE (CODE),
    .RANGE(RANGE),
    .PD   (PD)
  );

  churm_model model (
    .IIN  (iin),
    .CODE (CODE),
    .RANGE(RANGE),
    .PD   (PD),
    .IOUT (iout)
  );

  // 50 MHz bus clock
  always #(HALF_PERIOD) clk = ~clk;

  always @(posedge clk) last_rise = $realtime;

  // An output may move only at a rising clock edge or while reset is asserted.
  always @(CODE or RANGE or PD) begin
    if ($realtime != last_rise && rst_n !== 1'b0) begin
      $display("FAIL outputs changed at %0t ns away from a rising clock edge", $realtime);
      failures++;
    end
  end

  task automatic expect_state(input logic [3:0] code, input logic range, input logic pd,
                             input string what);
    if (CODE !== code || RANGE !== range || PD !== pd) begin
      $display("FAIL %s: CODE %b RANGE %b PD %b, expected CODE %b RANGE %b PD %b",
               what, CODE, RANGE, PD, code, range, pd);
      failures++;
    end
  endtask

  // Data is driven a quarter period after the rising edge, so a falling edge
  // passes while we is high and a load on the wrong edge shows.
  task automatic bus_write(input logic [5:0] value);
    @(posedge clk);
    #(HALF_PERIOD / 2);
    data = value;
    we = 1'b1;
    @(posedge clk);
    #(HALF_PERIOD / 2);
    we = 1'b0;
    data = ~value;
  endtask

  task automatic check_gain(input string what, input real gain, input real low, input real high);
    if (!(gain >= low && gain <= high)) begin
      $display("FAIL %s: gain %f outside %f to %f", what, gain, low, high);
      failures++;
    end else begin
      $display("pass %s: gain %f", what, gain);
    end
  endtask

  task automatic measure(input logic range, input logic [3:0] code, input real current, output real gain);
    bus_write({1'b0, range, code});
    iin = current;
    #1;
    gain = iout / iin;
  endtask

  // The gain with PD asserted must be exactly 0, and CODE and RANGE must
  // keep what was written with it.
  task automatic check_power_down(input logic range, input logic [3:0] code, input real current,
                                  input string what);
    iin = current;
    bus_write({1'b1, range, code});
    #1;
    expect_state(code, range, 1'b1, {what, ", powered down"});
    if (iout != 0.0) begin
      $display("FAIL %s: IOUT %e A with PD asserted", what, iout);
      failures++;
    end else begin
      $display("pass %s: IOUT 0 with PD asserted", what);
    end
  endtask

  task automatic count_reversals(input int range, input string what);
    for (int code = 1; code < 16; code++) begin
      if (!(sweep[range][code] > sweep[range][code - 1])) begin
        $display("FAIL %s: gain %f at code %0d does not rise above %f at code %0d",
                 what, sweep[range][code], code, sweep[range][code - 1], code - 1);
        failures++;
      end
    end
  endtask

  initial begin
    real gain;

    // release reset between clock edges
    $display("reset");
    repeat (2) @(posedge clk);
    #(HALF_PERIOD / 2);
    expect_state(4'd8, 1'b0, 1'b0, "during power-up reset");
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    expect_state(4'd8, 1'b0, 1'b0, "after power-up reset");

    // load every data value
    $display("writing all 64 data values");
    for (int value = 0; value < 64; value++) begin
      bus_write(6'(value));
      expect_state(4'(value), value[4], value[5], $sformatf("after writing %0d", value));

      // hold while we is low
      data = ~6'(value);
      repeat (3) @(posedge clk);
      #1;
      expect_state(4'(value), value[4], value[5], $sformatf("holding %0d with we low", value));
    end

    // assert reset between edges, with a write pending
    $display("reset in operation");
    bus_write(6'b1_1_0011);
    expect_state(4'd3, 1'b1, 1'b1, "before reset in operation");
    @(negedge clk);
    #3;
    rst_n = 1'b0;
    #1;
    expect_state(4'd8, 1'b0, 1'b0, "at once after reset is asserted");
    data = 6'b1_1_1111;
    we = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    expect_state(4'd8, 1'b0, 1'b0, "writing while reset is asserted");
    we = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    expect_state(4'd8, 1'b0, 1'b0, "after reset in operation");
    bus_write(6'b0_0_0101);
    expect_state(4'd5, 1'b0, 1'b0, "first write after reset");

    // gains at mid code
    $display("model gains");
    measure(1'b0, 4'd8, 100e-9, gain);
    check_gain("code 8, low range, 100 nA", gain, 1.9, 2.1);
    measure(1'b1, 4'd8, 10e-6, gain);
    check_gain("code 8, high range, 10 uA", gain, 1.9, 2.1);

    // sweep every code at 1 uA in both ranges
    for (int code = 0; code < 16; code++) begin
      for (int range = 0; range < 2; range++) begin
        measure(range[0], 4'(code), 1e-6, gain);
        sweep[range][code] = gain;
      end
      $display("code %0d at 1 uA: gain %f low range, %f high range", code, sweep[0][code], sweep[1][code]);
    end
    check_gain("code 0, low range, 1 uA", sweep[0][0], 0.0, 1.7);
    check_gain("code 0, high range, 1 uA", sweep[1][0], 0.0, 1.7);
    check_gain("code 15, low range, 1 uA", sweep[0][15], 2.6, 1.0e3);
    check_gain("code 15, high range, 1 uA", sweep[1][15], 2.6, 1.0e3);
    count_reversals(0, "low range, 1 uA");
    count_reversals(1, "high range, 1 uA");

    // power down and wake at both ranges
    $display("power-down");
    check_power_down(1'b0, 4'd8, 100e-9, "code 8, low range, 100 nA");
    check_power_down(1'b1, 4'd8, 10e-6, "code 8, high range, 10 uA");
    check_power_down(1'b1, 4'd15, 50e-6, "code 15, high range, 50 uA");
    check_power_down(1'b0, 4'd0, 10e-9, "code 0, low range, 10 nA");
    measure(1'b0, 4'd8, 100e-9, gain);
    check_gain("code 8, low range, 100 nA, after waking", gain, 1.9, 2.1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
