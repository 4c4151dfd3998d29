module fromb_model #(
  parameter real VDD = 3.3,
  parameter real INPUT_COMMON = 2.2,
  parameter real VCMO_SHARE = 2.0 / 3.0,
  parameter real VCMI_SHARE = 0.152,

  // unit gate capacitor in strong inversion, UNIT_CAP at CV_BIAS:
  // C(V) = C_full (1 - CV_SLOPE / (V - CV_THRESHOLD) + CV_LINEAR (V - CV_BIAS))
  parameter real UNIT_CAP = 86.2e-15,
  parameter real CV_BIAS = 1.70,
  parameter real CV_THRESHOLD = 0.608,
  parameter real CV_SLOPE = 0.0524,
  parameter real CV_LINEAR = 0.0037,
  // channel-to-substrate capacitance of the 0.5 V plate, a share of UNIT_CAP
  parameter real BOTTOM_SHARE = 0.23,

  // OTA: gain falls by OTA_DROOP_DB per V^2 of differential output level a side
  parameter real OTA_GAIN_DB = 77.0,
  parameter real OTA_DROOP_DB = 21.0,
  parameter real OTA_GBW = 18.0e6,
  // output common mode set by the CMFB's gate capacitors, with their slope and overdrive
  parameter real CMFB_SLOPE = 0.040,
  parameter real CMFB_OVERDRIVE = 0.734,
  parameter real OTA_INPUT_CAP = 0.6e-12,
  parameter real SWING_LOW = 1.67,
  parameter real SWING_HIGH = 2.73,
  parameter real SETTLE_TIME = 235.0e-9,

  // branch and bank units a side
  parameter int INTEGRATING1 = 39,
  parameter int INPUT1 = 7,
  parameter int FEEDBACK1 = 7,
  parameter int INTEGRATING2 = 16,
  parameter int INPUT2 = 7,
  parameter int FEEDBACK2 = 7,
  parameter int BANK1 = 31,
  parameter int BANK2 = 15
) (
  input  logic       clk,
  input  real        vinp, vinn,
  input  logic [1:0] bank_join,
  input  logic [1:0] bank_park,
  output real        voutp, voutn
);

  localparam real PI = 3.14159265358979323846;
  localparam real VCMO = VCMO_SHARE * VDD;
  localparam real VCMI = VCMI_SHARE * VDD;

  // state: [integrator][side], side 0 is p
  real out [2][2];
  real sum [2][2];
  real node [2][2];
  real sampled [2][2];
  real feedback_units [2];
  real branch_units [2];
  logic [1:0] joined;

  // set while a bank is joined and parked at once; it stays set
  logic shorted;
  int   short_count;

  localparam real FULL_CAP = UNIT_CAP / (1.0 - CV_SLOPE / (CV_BIAS - CV_THRESHOLD));
  // the law holds in strong inversion only; a search that strays below this overdrive is held there
  localparam real LEAST_OVERDRIVE = 0.1;

  function automatic real overdrive(real v);
    return (v - CV_THRESHOLD > LEAST_OVERDRIVE) ? v - CV_THRESHOLD : LEAST_OVERDRIVE;
  endfunction

  // charge above its value at CV_BIAS, the integral of C(V)
  function automatic real charge(real units, real v);
    real dv;
    dv = v - CV_BIAS;
    return units * FULL_CAP * (dv - CV_SLOPE * $ln(overdrive(v) / (CV_BIAS - CV_THRESHOLD))
                               + CV_LINEAR * dv * dv / 2.0);
  endfunction

  function automatic real capacitance(real units, real v);
    return units * FULL_CAP * (1.0 - CV_SLOPE / overdrive(v) + CV_LINEAR * (v - CV_BIAS));
  endfunction

  function automatic real fixed_cap(real units);
    return units * BOTTOM_SHARE * UNIT_CAP + OTA_INPUT_CAP;
  endfunction

  // charge on a summing node: integrating caps from the output, branch caps from vcmo in p2
  function automatic real node_charge(real integrating, real branches, real output_v, real v);
    return -charge(integrating, output_v - v) - charge(branches, VCMO - v)
           + fixed_cap(integrating + branches) * v;
  endfunction

  function automatic real node_voltage(real q, real integrating, real branches, real output_v, real guess);
    real v, step, slope;
    v = guess;
    for (int k = 0; k < 40; k++) begin
      slope = capacitance(integrating, output_v - v) + capacitance(branches, VCMO - v)
              + fixed_cap(integrating + branches);
      step = (node_charge(integrating, branches, output_v, v) - q) / slope;
      v = v - step;
      if (step < 1.0e-14 && step > -1.0e-14) break;
    end
    return v;
  endfunction

  // differential input that holds the output at d: the integral of 1/A(x) from 0 to d, with the
  // incremental gain A(x) = 10^((OTA_GAIN_DB - OTA_DROOP_DB (x/2)^2)/20), summed as a power series
  function automatic real ota_input(real difference);
    real rate, term, total;
    rate = OTA_DROOP_DB * $ln(10.0) / 80.0;
    term = difference;
    total = difference;
    for (int n = 1; n < 60; n++) begin
      term = term * rate * difference * difference / n;
      total = total + term / (2 * n + 1);
      if (term < 1.0e-18 * difference && term > -1.0e-18 * difference) break;
    end
    return total / 10.0 ** (OTA_GAIN_DB / 20.0);
  endfunction

  function automatic real beta(real integrating, real branches);
    return integrating * UNIT_CAP / ((integrating + branches) * UNIT_CAP + fixed_cap(integrating + branches));
  endfunction

  // The CMFB holds the summed charge of the gate capacitors from each output to its own node, so the
  // common mode falls as the level a side nears their overdrive; the level is held just below it.
  function automatic real common_mode(real difference);
    real ratio;
    ratio = difference / (2.0 * CMFB_OVERDRIVE);
    if (ratio * ratio > 0.95) ratio = 0.9746794344808963;
    return VCMO + CMFB_SLOPE / 2.0 * $ln(1.0 - ratio * ratio);
  endfunction

  // OTA balance: v(sumn) - v(sump) = ota_input(d) with outputs at common_mode(d) +- d/2
  function automatic real balance(int i, real branches, real difference);
    real sp, sn;
    sp = node_voltage(node[i][0], feedback_units[i], branches, common_mode(difference) + difference / 2.0,
                      sum[i][0]);
    sn = node_voltage(node[i][1], feedback_units[i], branches, common_mode(difference) - difference / 2.0,
                      sum[i][1]);
    return ota_input(difference) - (sn - sp);
  endfunction

  // one phase of integrator i: settled output, then one-pole settling from the phase's start
  task automatic settle(int i, real branches);
    real low, high, limit, d, start, g, g_step, next, final_d;
    limit = 2.0 * ((SWING_HIGH - VCMO < VCMO - SWING_LOW) ? SWING_HIGH - VCMO : VCMO - SWING_LOW);
    low = -limit;
    high = limit;
    start = out[i][0] - out[i][1];

    if (balance(i, branches, high) <= 0.0) final_d = high;
    else if (balance(i, branches, low) >= 0.0) final_d = low;
    else begin
      d = (start > low && start < high) ? start : 0.0;
      for (int k = 0; k < 80; k++) begin
        g = balance(i, branches, d);
        if (g < 0.0) low = d; else high = d;
        g_step = (balance(i, branches, d + 1.0e-7) - g) / 1.0e-7;
        next = (g_step > 0.0) ? d - g / g_step : 0.5 * (low + high);
        if (next <= low || next >= high) next = 0.5 * (low + high);
        if (next - d < 1.0e-13 && d - next < 1.0e-13) begin
          d = next;
          break;
        end
        d = next;
      end
      final_d = d;
    end

    d = final_d + (start - final_d) * $exp(-SETTLE_TIME * 2.0 * PI * OTA_GBW * beta(feedback_units[i], branches));
    out[i][0] = common_mode(d) + d / 2.0;
    out[i][1] = common_mode(d) - d / 2.0;
    for (int s = 0; s < 2; s++)
      sum[i][s] = node_voltage(node[i][s], feedback_units[i], branches, out[i][s], sum[i][s]);
  endtask

  // bottom-plate node of a branch, left floating as p1 ends with its gate at v
  function automatic real bottom_charge(real units, real v);
    return -charge(units, v - VCMI) + units * BOTTOM_SHARE * UNIT_CAP * VCMI;
  endfunction

  function automatic real bank_units(int i, int k);
    return real'((i == 0 ? BANK1 : BANK2) << k);
  endfunction

  task automatic update_banks();
    for (int k = 0; k < 2; k++) begin
      if (bank_join[k] && bank_park[k]) begin
        if (!shorted) $error("fromb_model: bank %0d joined and parked at once, integrators shorted to the ladder", k);
        shorted = 1'b1;
        short_count = short_count + 1;
        for (int i = 0; i < 2; i++)
          for (int s = 0; s < 2; s++) begin
            out[i][s] = VCMO;
            sum[i][s] = VCMI;
          end
      end

      // a joining bank brings only its bias charge, a leaving one takes its share
      if (bank_join[k] && !joined[k]) begin
        for (int i = 0; i < 2; i++) begin
          for (int s = 0; s < 2; s++)
            node[i][s] = node[i][s] - charge(bank_units(i, k), VCMO - VCMI)
                         + bank_units(i, k) * BOTTOM_SHARE * UNIT_CAP * VCMI;
          feedback_units[i] = feedback_units[i] + bank_units(i, k);
        end
      end else if (!bank_join[k] && joined[k]) begin
        for (int i = 0; i < 2; i++) begin
          for (int s = 0; s < 2; s++)
            node[i][s] = node[i][s] + charge(bank_units(i, k), out[i][s] - sum[i][s])
                         - bank_units(i, k) * BOTTOM_SHARE * UNIT_CAP * sum[i][s];
          feedback_units[i] = feedback_units[i] - bank_units(i, k);
        end
      end
    end
    joined = bank_join;

    if (shorted)
      for (int i = 0; i < 2; i++)
        for (int s = 0; s < 2; s++)
          node[i][s] = node_charge(feedback_units[i], 0.0, out[i][s], sum[i][s]);
  endtask

  initial begin
    feedback_units[0] = INTEGRATING1;
    feedback_units[1] = INTEGRATING2;
    branch_units[0] = INPUT1 + FEEDBACK1;
    branch_units[1] = INPUT2 + FEEDBACK2;
    joined = 2'b00;
    shorted = 1'b0;
    short_count = 0;
    for (int i = 0; i < 2; i++)
      for (int s = 0; s < 2; s++) begin
        out[i][s] = VCMO;
        sum[i][s] = VCMI;
        node[i][s] = node_charge(feedback_units[i], 0.0, VCMO, VCMI);
      end
    sampled[0][0] = bottom_charge(INPUT1, INPUT_COMMON) + bottom_charge(FEEDBACK1, VCMO);
    sampled[0][1] = sampled[0][0];
    sampled[1][0] = bottom_charge(INPUT2, VCMO) + bottom_charge(FEEDBACK2, VCMO);
    sampled[1][1] = sampled[1][0];
    voutp = VCMO;
    voutn = VCMO;
  end

  always @(posedge clk or negedge clk) begin
    if (clk) begin
      // p2 ends: each summing node takes the charge of its branches' bottom plates
      for (int i = 0; i < 2; i++) begin
        for (int s = 0; s < 2; s++)
          node[i][s] = node[i][s] + sampled[i][s];
        settle(i, branch_units[i]);
        for (int s = 0; s < 2; s++)
          node[i][s] = node_charge(feedback_units[i], 0.0, out[i][s], sum[i][s]);
      end
    end else begin
      // p1 ends: both integrators hold, then every branch samples
      for (int i = 0; i < 2; i++)
        settle(i, 0.0);
      sampled[0][0] = bottom_charge(INPUT1, vinp) + bottom_charge(FEEDBACK1, out[1][1]);
      sampled[0][1] = bottom_charge(INPUT1, vinn) + bottom_charge(FEEDBACK1, out[1][0]);
      sampled[1][0] = bottom_charge(INPUT2, out[0][0]) + bottom_charge(FEEDBACK2, out[1][1]);
      sampled[1][1] = bottom_charge(INPUT2, out[0][1]) + bottom_charge(FEEDBACK2, out[1][0]);
    end
    update_banks();
    voutp <= out[1][0];
    voutn <= out[1][1];
  end

endmodule
