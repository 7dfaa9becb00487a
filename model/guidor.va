// GUIDOR behavioural model

`include "disciplines.vams"
`include "constants.vams"

module guidor(VDD, VSS, EN, IREF, ISRC20, ISNK20, ISNK10, ISNK5, ISNK2P5);
inout VDD, VSS, EN, IREF, ISRC20, ISNK20, ISNK10, ISNK5, ISNK2P5;
electrical VDD, VSS, EN, IREF, ISRC20, ISNK20, ISNK10, ISNK5, ISNK2P5;

// Ratio error that marks a compliance edge
localparam real edge_error = 0.0005;

// The defaults are the fit at the typical corner.

// Point about which the supply and temperature terms are taken
parameter real supply_nominal = 3.3 from (0:inf);
parameter real temp_nominal = 27 from (-273.15:inf);

// Reference diode MNR
parameter real reference_threshold = 0.5586 from (0:inf);
parameter real reference_threshold_tc = -0.0009056;
parameter real reference_specific_current = 2.418e-06 from (0:inf);
parameter real reference_specific_current_exponent = 1.097;
parameter real reference_slope_factor = 1.65 from [1:inf);

// Enable and the outputs while disabled
parameter real enable_width = 50m from (0:inf);
parameter real off_conductance = 1p from [0:inf);

// Smoothing of the pin voltage at the rail
parameter real rail_smoothing = 1m from (0:inf);

// Each output is described by its drop, the pin voltage measured from its own rail (VDD for ISRC20, VSS for the
// sunk outputs), so every window runs from 1.4 V to VDD - 0.4 V of drop. An edge is the drop at which the error
// reaches edge_error, given from the IREF pin voltage because the loops hold the mirror drains there.

// ISRC20
parameter real isrc20_error = 1.792e-06;
parameter real isrc20_error_per_volt = 1.071e-09;
parameter real isrc20_error_per_supply = 1.924e-06;
parameter real isrc20_error_per_kelvin = 6.003e-09;
parameter real isrc20_error_supply_kelvin = 2.46e-09;
parameter real isrc20_edge_offset = -0.07352;
parameter real isrc20_edge_per_supply = -0.001539;
parameter real isrc20_edge_per_kelvin = -0.0001571;
parameter real isrc20_edge_per_kelvin2 = -6.242e-07;
parameter real isrc20_knee = 0.002913 from (0:inf);
parameter real isrc20_slope = 0.004169 from (0:inf);
parameter real isrc20_slope_per_kelvin = 7.629e-06;
parameter real isrc20_curvature = 0.005379 from [0:inf);
parameter real isrc20_floor_width = 0.05684 from (0:inf);
parameter real isrc20_floor_width_tc = 0.00209;
parameter real isrc20_floor_power = 1.357 from [1:inf);

// ISNK20
parameter real isnk20_error = 6.534e-07;
parameter real isnk20_error_per_volt = 1.686e-07;
parameter real isnk20_error_per_supply = 8.79e-07;
parameter real isnk20_error_per_kelvin = 2.239e-09;
parameter real isnk20_error_supply_kelvin = 1.012e-09;
parameter real isnk20_edge_offset = -0.06025;
parameter real isnk20_edge_per_supply = -0.01708;
parameter real isnk20_edge_per_kelvin = -9.423e-06;
parameter real isnk20_edge_per_kelvin2 = 2.559e-07;
parameter real isnk20_knee = 0.008224 from (0:inf);
parameter real isnk20_slope = 0.005261 from (0:inf);
parameter real isnk20_slope_per_kelvin = -9.032e-06;
parameter real isnk20_curvature = 0.00401 from [0:inf);
parameter real isnk20_floor_width = 0.08739 from (0:inf);
parameter real isnk20_floor_width_tc = 0.001864;
parameter real isnk20_floor_power = 1.433 from [1:inf);

// ISNK10
parameter real isnk10_error = 6.567e-07;
parameter real isnk10_error_per_volt = 1.651e-07;
parameter real isnk10_error_per_supply = 8.758e-07;
parameter real isnk10_error_per_kelvin = 2.315e-09;
parameter real isnk10_error_supply_kelvin = 9.82e-10;
parameter real isnk10_edge_offset = -0.05969;
parameter real isnk10_edge_per_supply = -0.0174;
parameter real isnk10_edge_per_kelvin = -7.092e-06;
parameter real isnk10_edge_per_kelvin2 = 2.565e-07;
parameter real isnk10_knee = 0.001 from (0:inf);
parameter real isnk10_slope = 0.004968 from (0:inf);
parameter real isnk10_slope_per_kelvin = -8.19e-06;
parameter real isnk10_curvature = 0.004695 from [0:inf);
parameter real isnk10_floor_width = 0.0881 from (0:inf);
parameter real isnk10_floor_width_tc = 0.001873;
parameter real isnk10_floor_power = 1.445 from [1:inf);

// ISNK5
parameter real isnk5_error = 6.625e-07;
parameter real isnk5_error_per_volt = 1.612e-07;
parameter real isnk5_error_per_supply = 8.738e-07;
parameter real isnk5_error_per_kelvin = 2.502e-09;
parameter real isnk5_error_supply_kelvin = 9.634e-10;
parameter real isnk5_edge_offset = -0.05879;
parameter real isnk5_edge_per_supply = -0.01786;
parameter real isnk5_edge_per_kelvin = -3.421e-06;
parameter real isnk5_edge_per_kelvin2 = 2.549e-07;
parameter real isnk5_knee = 0.007583 from (0:inf);
parameter real isnk5_slope = 0.005213 from (0:inf);
parameter real isnk5_slope_per_kelvin = -9.245e-06;
parameter real isnk5_curvature = 0.004169 from [0:inf);
parameter real isnk5_floor_width = 0.08872 from (0:inf);
parameter real isnk5_floor_width_tc = 0.001882;
parameter real isnk5_floor_power = 1.45 from [1:inf);

// ISNK2P5
parameter real isnk2p5_error = 6.893e-07;
parameter real isnk2p5_error_per_volt = 1.671e-07;
parameter real isnk2p5_error_per_supply = 8.814e-07;
parameter real isnk2p5_error_per_kelvin = 3.15e-09;
parameter real isnk2p5_error_supply_kelvin = 1.15e-09;
parameter real isnk2p5_edge_offset = -0.05753;
parameter real isnk2p5_edge_per_supply = -0.01848;
parameter real isnk2p5_edge_per_kelvin = 1.67e-06;
parameter real isnk2p5_edge_per_kelvin2 = 2.503e-07;
parameter real isnk2p5_knee = 0.006568 from (0:inf);
parameter real isnk2p5_slope = 0.005183 from (0:inf);
parameter real isnk2p5_slope_per_kelvin = -9.001e-06;
parameter real isnk2p5_curvature = 0.004229 from [0:inf);
parameter real isnk2p5_floor_width = 0.08937 from (0:inf);
parameter real isnk2p5_floor_width_tc = 0.00189;
parameter real isnk2p5_floor_power = 1.455 from [1:inf);

// ln(1 + exp(x)) without overflow
analog function real softplus;
  input x;
  real x;
  begin
    if (x > 30)
      softplus = x;
    else if (x < -30)
      softplus = exp(x);
    else
      softplus = ln(1 + exp(x));
  end
endfunction

// 1 / (1 + exp(-x)) without overflow
analog function real logistic;
  input x;
  real x;
  begin
    if (x < -30)
      logistic = exp(x);
    else
      logistic = 1 / (1 + exp(-x));
  end
endfunction

// Ratio error inside the window
analog function real window_error;
  input drop, supply, supply_rise, temp_rise, error, per_volt, per_supply, per_kelvin, supply_kelvin;
  real drop, supply, supply_rise, temp_rise, error, per_volt, per_supply, per_kelvin, supply_kelvin;
  begin
    // take the drop from mid-window
    window_error = error + per_volt * (drop - 0.5 * (supply + 1.0)) + per_supply * supply_rise
                   + per_kelvin * temp_rise + supply_kelvin * supply_rise * temp_rise;
  end
endfunction

// Share of the current left as the output nears its own rail
analog function real fall_off;
  input drop, edge_drop, edge_error, knee, slope, curvature, width, power, smoothing;
  real drop, edge_drop, edge_error, knee, slope, curvature, width, power, smoothing;
  real edge_deficit, edge_depth, onset, depth, rail_distance;
  begin
    // Place the loop's onset so that the error is exactly edge_error at the edge.
    edge_deficit = -ln(1 - edge_error);
    edge_depth = 2 * edge_deficit / (slope + sqrt(slope * slope + 4 * curvature * edge_deficit));
    onset = edge_drop + edge_depth + knee * ln(1 - exp(-edge_depth / knee));

    // pull the mirror drain off its reference past the onset
    depth = knee * softplus((onset - drop) / knee);

    // collapse in triode at the rail
    rail_distance = smoothing * softplus(drop / smoothing);
    fall_off = exp(-(slope + curvature * depth) * depth) * (1 - exp(-pow(rail_distance / width, power)));
  end
endfunction

real supply, supply_rise, temp_rise, thermal_voltage, on;
real threshold, specific_current, reference_current;
real reference_volts, drop;

analog begin
  supply = V(VDD, VSS);
  supply_rise = supply - supply_nominal;
  temp_rise = $temperature - 273.15 - temp_nominal;
  thermal_voltage = $vt;

  // sink the reference, enabled or not
  reference_volts = V(IREF, VSS);
  threshold = reference_threshold + reference_threshold_tc * temp_rise;
  specific_current = reference_specific_current
                     * pow($temperature / (temp_nominal + 273.15), reference_specific_current_exponent);
  reference_current = specific_current
                      * pow(softplus((reference_volts - threshold) / (2 * reference_slope_factor * thermal_voltage)), 2);
  I(IREF, VSS) <+ reference_current;

  // enable above half the supply
  on = logistic((V(EN, VSS) - 0.5 * supply) / enable_width);

  // source 20 uA
  drop = V(VDD, ISRC20);
  I(VDD, ISRC20) <+ on * reference_current
    * (1 + window_error(drop, supply, supply_rise, temp_rise, isrc20_error, isrc20_error_per_volt, isrc20_error_per_supply,
                        isrc20_error_per_kelvin, isrc20_error_supply_kelvin))
    * fall_off(drop, reference_volts + isrc20_edge_offset + isrc20_edge_per_supply * supply_rise
                     + (isrc20_edge_per_kelvin + isrc20_edge_per_kelvin2 * temp_rise) * temp_rise,
               edge_error, isrc20_knee, isrc20_slope + isrc20_slope_per_kelvin * temp_rise, isrc20_curvature,
               isrc20_floor_width * exp(isrc20_floor_width_tc * temp_rise), isrc20_floor_power, rail_smoothing)
    + off_conductance * drop;

  // sink 20 uA
  drop = V(ISNK20, VSS);
  I(ISNK20, VSS) <+ on * reference_current
    * (1 + window_error(drop, supply, supply_rise, temp_rise, isnk20_error, isnk20_error_per_volt, isnk20_error_per_supply,
                        isnk20_error_per_kelvin, isnk20_error_supply_kelvin))
    * fall_off(drop, reference_volts + isnk20_edge_offset + isnk20_edge_per_supply * supply_rise
                     + (isnk20_edge_per_kelvin + isnk20_edge_per_kelvin2 * temp_rise) * temp_rise,
               edge_error, isnk20_knee, isnk20_slope + isnk20_slope_per_kelvin * temp_rise, isnk20_curvature,
               isnk20_floor_width * exp(isnk20_floor_width_tc * temp_rise), isnk20_floor_power, rail_smoothing)
    + off_conductance * drop;

  // sink 10 uA
  drop = V(ISNK10, VSS);
  I(ISNK10, VSS) <+ on * 0.5 * reference_current
    * (1 + window_error(drop, supply, supply_rise, temp_rise, isnk10_error, isnk10_error_per_volt, isnk10_error_per_supply,
                        isnk10_error_per_kelvin, isnk10_error_supply_kelvin))
    * fall_off(drop, reference_volts + isnk10_edge_offset + isnk10_edge_per_supply * supply_rise
                     + (isnk10_edge_per_kelvin + isnk10_edge_per_kelvin2 * temp_rise) * temp_rise,
               edge_error, isnk10_knee, isnk10_slope + isnk10_slope_per_kelvin * temp_rise, isnk10_curvature,
               isnk10_floor_width * exp(isnk10_floor_width_tc * temp_rise), isnk10_floor_power, rail_smoothing)
    + off_conductance * drop;

  // sink 5 uA
  drop = V(ISNK5, VSS);
  I(ISNK5, VSS) <+ on * 0.25 * reference_current
    * (1 + window_error(drop, supply, supply_rise, temp_rise, isnk5_error, isnk5_error_per_volt, isnk5_error_per_supply,
                        isnk5_error_per_kelvin, isnk5_error_supply_kelvin))
    * fall_off(drop, reference_volts + isnk5_edge_offset + isnk5_edge_per_supply * supply_rise
                     + (isnk5_edge_per_kelvin + isnk5_edge_per_kelvin2 * temp_rise) * temp_rise,
               edge_error, isnk5_knee, isnk5_slope + isnk5_slope_per_kelvin * temp_rise, isnk5_curvature,
               isnk5_floor_width * exp(isnk5_floor_width_tc * temp_rise), isnk5_floor_power, rail_smoothing)
    + off_conductance * drop;

  // sink 2.5 uA
  drop = V(ISNK2P5, VSS);
  I(ISNK2P5, VSS) <+ on * 0.125 * reference_current
    * (1 + window_error(drop, supply, supply_rise, temp_rise, isnk2p5_error, isnk2p5_error_per_volt, isnk2p5_error_per_supply,
                        isnk2p5_error_per_kelvin, isnk2p5_error_supply_kelvin))
    * fall_off(drop, reference_volts + isnk2p5_edge_offset + isnk2p5_edge_per_supply * supply_rise
                     + (isnk2p5_edge_per_kelvin + isnk2p5_edge_per_kelvin2 * temp_rise) * temp_rise,
               edge_error, isnk2p5_knee, isnk2p5_slope + isnk2p5_slope_per_kelvin * temp_rise, isnk2p5_curvature,
               isnk2p5_floor_width * exp(isnk2p5_floor_width_tc * temp_rise), isnk2p5_floor_power, rail_smoothing)
    + off_conductance * drop;
end

endmodule
