// Churm real-number model

module churm_model (
  input  real        IIN,
  input  logic [3:0] CODE,
  input  logic       RANGE,
  output real        IOUT
);

`include "churm_model_params.svh"

  localparam real GATE_LOWEST = -1.0;
  localparam real GATE_HIGHEST = 3.0;
  localparam int SEARCH_STEPS = 64;
  localparam real SMALLEST_CURRENT = 1e-21;

  // EKV channel of one segment
  function automatic real softplus(input real x);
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

  // gate voltage of a diode from its channel current
  function automatic real diode_gate(input int device, input real current, input logic high);
    real lowest, highest, middle;
    lowest = GATE_LOWEST;
    highest = GATE_HIGHEST;
    for (int step = 0; step < SEARCH_STEPS; step++) begin
      middle = (lowest + highest) / 2.0;
      if (device_current(device, middle, high) < current)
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

  // VAR conductance against its control current, relative to its IS
  function automatic real var_conductance(input real control, input real power);
    real ratio, root;
    if (control <= 0.0)
      return 0.0;
    ratio = control / VAR_IS;
    root = $sqrt(ratio);
    return root * (1.0 - $exp(-root)) * $pow(ratio, power - 1.0);
  endfunction

  // tap a of the potentiometer, VG3 = (1 - a) VG1 + a VG2
  function automatic real tap(input logic [3:0] code, input logic high);
    real power, balance, conductance1, conductance2;
    power = high ? VAR_POWER_HIGH : VAR_POWER_LOW;
    balance = high ? VAR_BALANCE_HIGH : VAR_BALANCE_LOW;
    conductance1 = var_conductance(control_current(1, code, high), power);
    conductance2 = balance * var_conductance(control_current(2, code, high), power);
    return conductance2 / (conductance1 + conductance2);
  endfunction

  function automatic real output_current(input real iin, input logic [3:0] code,
                                         input logic high);
    real copy1, copy2, gate1, gate2, gate3, weight;

    // duplicator copies into the diodes
    copy1 = DUP_RATIO1 * iin + DUP_OFFSET1;
    copy2 = DUP_RATIO2 * iin + DUP_OFFSET2;

    // diode gate voltages, net of the leakage floor
    gate1 = diode_gate(1, max_real(copy1 - floor_current(1, high), SMALLEST_CURRENT), high);
    gate2 = diode_gate(2, max_real(copy2 - floor_current(2, high), SMALLEST_CURRENT), high);

    // weighted tap and output device
    weight = tap(code, high);
    gate3 = (1.0 - weight) * gate1 + weight * gate2;
    return device_current(3, gate3, high) + floor_current(3, high);
  endfunction

  function automatic real max_real(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  assign IOUT = output_current(IIN, CODE, RANGE);

endmodule
