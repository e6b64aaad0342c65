// Churm real-number model

module churm_model (
  input  real        IIN,
  input  logic [3:0] CODE,
  input  logic       RANGE,
  input  logic       PD,
  output real        IOUT
);

`include "churm_model_params.svh"

  localparam real GATE_LOWEST = -1.0;
  localparam real GATE_HIGHEST = 3.0;
  localparam int SEARCH_STEPS = 64;
  localparam int TAP_STEPS = 40;
  localparam int VAR_STEPS = 48;
  localparam real SMALLEST_CURRENT = 1e-21;

  // EKV channel of one segment
  function automatic real softplus(input real x);
    if (x < -30.0)
      return $exp(x);
    if (x > 0.0)
      return x + $ln(1.0 + $exp(-x));
    return $ln(1.0 + $exp(x));
  endfunction

  function automatic real pinch_off(input real gate, input real vt0, input real gamma,
                                    input real phi);
    real shifted;
    shifted = gate - vt0 + phi + gamma * $sqrt(phi);
    if (shifted <= 0.0)
      return shifted - phi;
    return shifted - phi - gamma * ($sqrt(shifted + gamma * gamma / 4.0) - gamma / 2.0);
  endfunction

  function automatic real channel(input real gate, input real specific, input real vt0,
                                  input real gamma, input real phi, input real theta);
    real forward;
    forward = softplus(pinch_off(gate, vt0, gamma, phi) / (2.0 * UT));
    return specific * forward * forward / (1.0 + theta * forward);
  endfunction

  // drain current of M1, M2 or M3, both segments in the high range
  function automatic real device_current(input int device, input real gate, input logic high);
    real current;
    case (device)
      1: begin
        current = channel(gate, M1L_IS, M1L_VT0, M1L_GAMMA, M1L_PHI,
                           M1L_THETA);
        if (high)
          current += channel(gate, M1H_IS, M1H_VT0, M1H_GAMMA, M1H_PHI,
                           M1H_THETA);
      end
      2: begin
        current = channel(gate, M2L_IS, M2L_VT0, M2L_GAMMA, M2L_PHI,
                           M2L_THETA);
        if (high)
          current += channel(gate, M2H_IS, M2H_VT0, M2H_GAMMA, M2H_PHI,
                           M2H_THETA);
      end
      default: begin
        current = channel(gate, M3L_IS, M3L_VT0, M3L_GAMMA, M3L_PHI,
                           M3L_THETA);
        if (high)
          current += channel(gate, M3H_IS, M3H_VT0, M3H_GAMMA, M3H_PHI,
                           M3H_THETA);
      end
    endcase
    return current;
  endfunction

  // gate voltage of a diode from its channel current; M2's cascode gate sits at D1
  function automatic real diode_gate(input int device, input real current, input logic high,
                                     input real gate1);
    real lowest, highest, middle, conducted;
    lowest = GATE_LOWEST;
    highest = GATE_HIGHEST;
    for (int step = 0; step < SEARCH_STEPS; step++) begin
      middle = (lowest + highest) / 2.0;
      conducted = device_current(device, middle, high);
      if (device == 2)
        conducted *= cascode_factor(2, gate1, middle, high);
      if (conducted < current)
        lowest = middle;
      else
        highest = middle;
    end
    return (lowest + highest) / 2.0;
  endfunction

  // off-current at VGS = 0 beyond the channel
  function automatic real floor_current(input int device, input logic high);
    case (device)
      1: return high ? M1_FLOOR_HIGH : M1_FLOOR_LOW;
      2: return high ? M2_FLOOR_HIGH : M2_FLOOR_LOW;
      default: return high ? M3_FLOOR_HIGH : M3_FLOOR_LOW;
    endcase
  endfunction

  // DAC split of the control current
  function automatic real control_current(input int side, input logic [3:0] code,
                                          input logic high);
    real weights[4];
    real units;
    weights = '{DAC_WEIGHT_BIT0, DAC_WEIGHT_BIT1, DAC_WEIGHT_BIT2, DAC_WEIGHT_BIT3};
    units = (side == 1) ? DAC_WEIGHT_ON : 0.0;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (code[bit_index] == (side == 2))
        units += weights[bit_index];
    return units * (high ? DAC_UNIT_HIGH : DAC_UNIT_LOW);
  endfunction

  // drain D1 over gate G1, one follower VGS with its body effect
  function automatic real follower_voltage(input real gate, input logic high);
    if (high)
      return FOLLOWER_OFFSET_HIGH + FOLLOWER_SLOPE_HIGH * gate + FOLLOWER_CURVE_HIGH * gate * gate;
    return FOLLOWER_OFFSET_LOW + FOLLOWER_SLOPE_LOW * gate + FOLLOWER_CURVE_LOW * gate * gate;
  endfunction

  // EKV forward current, x = (VP - V) / UT
  function automatic real forward_current(input real x);
    real root;
    root = softplus(x / 2.0);
    return root * root;
  endfunction

  // VAR current from its high end to its low end, in units of its IS
  // The replica diode holds F(VP - MID) at the drive, and equal currents in
  // both halves give F(VP - low end) + F(VP - high end) = 2 drive.
  function automatic real var_current(input real drive, input real low_end, input real high_end);
    real drop, lowest, highest, middle;
    if (drive <= 0.0)
      return 0.0;
    drop = (high_end - low_end) / UT;
    lowest = -80.0 + ((drop < 0.0) ? drop : 0.0);
    highest = 80.0 + 4.0 * $sqrt(drive) + ((drop > 0.0) ? drop : 0.0);
    for (int step = 0; step < VAR_STEPS; step++) begin
      middle = (lowest + highest) / 2.0;
      if (forward_current(middle) + forward_current(middle - drop) < 2.0 * drive)
        lowest = middle;
      else
        highest = middle;
    end
    middle = (lowest + highest) / 2.0;
    return forward_current(middle) - drive;
  endfunction

  // tap a of the potentiometer, VG3 = (1 - a) VG1 + a VG2
  function automatic real tap(input logic [3:0] code, input logic high, input real gate1,
                              input real gate2);
    real balance, drive1, drive2, lowest, highest, middle;
    balance = high ? VAR_BALANCE_HIGH : VAR_BALANCE_LOW;
    drive1 = control_current(1, code, high);
    drive2 = balance * control_current(2, code, high);
    if (drive2 <= 0.0)
      return 0.0;
    if (drive1 <= 0.0)
      return 1.0;
    drive1 = $pow(drive1 / VAR_IS, VAR_POWER);
    drive2 = $pow(drive2 / VAR_IS, VAR_POWER);
    if (gate1 == gate2)
      return drive2 / (drive1 + drive2);

    // equal currents through both VARs
    lowest = (gate1 < gate2) ? gate1 : gate2;
    highest = (gate1 < gate2) ? gate2 : gate1;
    for (int step = 0; step < TAP_STEPS; step++) begin
      middle = (lowest + highest) / 2.0;
      if (var_current(drive1, gate1, middle) < var_current(drive2, middle, gate2))
        lowest = middle;
      else
        highest = middle;
    end
    return ((lowest + highest) / 2.0 - gate1) / (gate2 - gate1);
  endfunction

  // current change of M2 or M3, whose cascode gates sit at D1, from their sweep
  function automatic real cascode_factor(input int device, input real gate1, input real gate,
                                         input logic high);
    real shift, voltage;
    shift = gate1 + follower_voltage(gate1, high) - gate - follower_voltage(gate, high);
    if (device == 2)
      voltage = high ? M2_CASCODE_VOLTAGE_HIGH : M2_CASCODE_VOLTAGE_LOW;
    else
      voltage = high ? M3_CASCODE_VOLTAGE_HIGH : M3_CASCODE_VOLTAGE_LOW;
    return $exp(shift / voltage);
  endfunction

  function automatic real output_current(input real iin, input logic [3:0] code,
                                         input logic high);
    real copy1, copy2, gate1, gate2, gate3, weight;

    // duplicator copies into the diodes
    copy1 = DUP_RATIO1 * iin + DUP_OFFSET1;
    copy2 = DUP_RATIO2 * iin + DUP_OFFSET2;

    // diode gate voltages, net of the leakage floor
    gate1 = diode_gate(1, max_real(copy1 - floor_current(1, high), SMALLEST_CURRENT), high, 0.0);
    gate2 = diode_gate(2, max_real(copy2 - floor_current(2, high), SMALLEST_CURRENT), high,
                       gate1);

    // weighted tap and output device
    weight = tap(code, high, gate1, gate2);
    gate3 = (1.0 - weight) * gate1 + weight * gate2;
    return device_current(3, gate3, high) * cascode_factor(3, gate1, gate3, high)
           + floor_current(3, high);
  endfunction

  function automatic real max_real(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  // The leakage of the powered-down circuit is left out, so IOUT reads 0
  // while PD is asserted.
  assign IOUT = PD ? 0.0 : output_current(IIN, CODE, RANGE);

endmodule
