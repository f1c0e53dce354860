// wattle-bias behavioural model

`include "constants.vams"
`include "disciplines.vams"

module wattle_bias_model(VDD, VSS, VDDD, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4,
                         ISNK0, ISNK1, ISNK2, ISNK3, ISRC0, ISRC1, ISRC2, ISRC3, AWAKE);
  inout VDD, VSS, ISNK0, ISNK1, ISNK2, ISNK3, ISRC0, ISRC1, ISRC2, ISRC3;
  input VDDD, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
  output AWAKE;
  electrical VDD, VSS, VDDD, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
  electrical ISNK0, ISNK1, ISNK2, ISNK3, ISRC0, ISRC1, ISRC2, ISRC3, AWAKE;
  electrical awake;

  // reference ladder
  parameter real r_unit = 3.8767e3 from (0:inf);
  parameter real fixed_units = 46 from (0:inf);
  parameter real tc1 = 133.11e-6;
  parameter real tc2 = 0.3890e-6;
  parameter real tnom = 27;

  // mirrors and cascodes
  parameter real k_snk = 1.00005 from (0:inf);
  parameter real k_src = 1 from (0:inf);
  parameter real va_snk = 4696;
  parameter real va_src = 1.38e5;
  parameter real v_half = 1.65;
  parameter real knee_snk = 0.389 from (0:inf);
  parameter real knee_src = 0.315 from (0:inf);

  // supply and wake
  parameter real line = 1.99e-4;
  parameter real vdd_ref = 3.3;
  parameter real tau_wake = 0.347e-6 from (0:inf);
  parameter real logic_width = 0.01 from (0:inf);

  real threshold, code, enable, dt, ladder, iref, supply;

  analog function real level;
    input v, threshold, width;
    real v, threshold, width;
    level = 0.5 * (1 + tanh((v - threshold) / width));
  endfunction

  // Current of one cascoded output against its distance from the rail it serves. The knee
  // is the distance at which the output is 1 % under its early-voltage line.
  analog function real cascode;
    input v, centre, va, knee;
    real v, centre, va, knee;
    cascode = (1 + (v - centre) / va) * tanh(atanh(0.99) * v / knee);
  endfunction

  analog begin
    // read the logic pins against half of VDDD
    threshold = V(VDDD, VSS) / 2;
    enable = level(V(EN, VSS), threshold, logic_width);
    code = level(V(TRIM0, VSS), threshold, logic_width)
         + 2 * level(V(TRIM1, VSS), threshold, logic_width)
         + 4 * level(V(TRIM2, VSS), threshold, logic_width)
         + 8 * level(V(TRIM3, VSS), threshold, logic_width)
         + 16 * level(V(TRIM4, VSS), threshold, logic_width);

    // reference current through the ladder at temperature
    dt = $temperature - `P_CELSIUS0 - tnom;
    ladder = (fixed_units + code) * r_unit * (1 + tc1 * dt + tc2 * dt * dt);
    iref = V(VREF, VSS) / ladder;

    // supply term
    supply = 1 + line * (V(VDD, VSS) - vdd_ref);

    // enable read back on VDDD
    V(AWAKE, VSS) <+ V(VDDD, VSS) * enable;

    // settle towards the enable level
    I(awake) <+ V(awake) - enable;
    I(awake) <+ tau_wake * ddt(V(awake));

    // sinks
    I(ISNK0, VSS) <+ iref * k_snk * cascode(V(ISNK0, VSS), v_half, va_snk, knee_snk) * supply * V(awake);
    I(ISNK1, VSS) <+ iref * k_snk * cascode(V(ISNK1, VSS), v_half, va_snk, knee_snk) * supply * V(awake);
    I(ISNK2, VSS) <+ iref * k_snk * cascode(V(ISNK2, VSS), v_half, va_snk, knee_snk) * supply * V(awake);
    I(ISNK3, VSS) <+ iref * k_snk * cascode(V(ISNK3, VSS), v_half, va_snk, knee_snk) * supply * V(awake);

    // sources
    I(VDD, ISRC0) <+ iref * k_src * cascode(V(VDD, ISRC0), v_half, va_src, knee_src) * supply * V(awake);
    I(VDD, ISRC1) <+ iref * k_src * cascode(V(VDD, ISRC1), v_half, va_src, knee_src) * supply * V(awake);
    I(VDD, ISRC2) <+ iref * k_src * cascode(V(VDD, ISRC2), v_half, va_src, knee_src) * supply * V(awake);
    I(VDD, ISRC3) <+ iref * k_src * cascode(V(VDD, ISRC3), v_half, va_src, knee_src) * supply * V(awake);
  end
endmodule
