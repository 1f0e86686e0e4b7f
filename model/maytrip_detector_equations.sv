// Maytrip detector model equations

// The parameter package gives each line's coefficients at a corner and die
// temperature; these functions put them together.
package maytrip_detector_equations;
  import maytrip_detector_params::*;

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K

  function automatic real thermal_voltage(input real temp);
    return BOLTZMANN_OVER_Q * (temp + 273.15);
  endfunction

  // Detect node: the diode's line plus its drain term
  // The diode-connected NMOS runs in weak inversion, where its current
  // carries the factor (1 - exp(-Vdet/UT)). At the fast corners and 125 C
  // Vdet falls to a few UT and that factor lifts it by up to about 3 mV, a
  // bend that no quadratic in temperature follows. Eight passes of the fixed
  // point settle it, since the term changes by a tenth of Vdet's change.
  function automatic real detect_node(input int corner, input logic range_select, input real rail,
                                      input real temp);
    real line, ut, vdet;
    line = detect_intercept(corner, range_select, temp) + detect_slope(corner, range_select, temp) * rail;
    ut = thermal_voltage(temp);
    vdet = line;
    repeat (8) vdet = line - diode_slope_factor(corner) * ut * $ln(1.0 - $exp(-vdet / ut));
    return vdet;
  endfunction

  // Compare input through the range switch
  function automatic real compare_input(input int corner, input logic range_select, input real rail,
                                        input real temp);
    real vdet;
    vdet = detect_node(corner, range_select, rail, temp);
    return vdet + tap_fraction(corner, range_select, temp) * (rail - vdet);
  endfunction

  // Switching point with the clocked offsets
  function automatic real decision_point(input int corner, input logic range_select, input real rail,
                                         input real temp);
    return switch_intercept(corner, range_select, temp) + switch_slope(corner, range_select, temp) * rail
           + dynamic_offset(corner, range_select, temp) + latch_offset(corner, range_select, temp);
  endfunction

  // Trip, where the compare input meets the decision point
  // Newton steps from 1.15 V with a 0.1 mV difference for the slope; the
  // margin is nearly a line in the rail, so twelve steps are many.
  function automatic real solved_trip(input int corner, input logic range_select, input real temp);
    real rail, margin, slope;
    rail = 1.15;
    repeat (12) begin
      margin = compare_input(corner, range_select, rail, temp) - decision_point(corner, range_select, rail, temp);
      slope = (compare_input(corner, range_select, rail + 1e-4, temp)
               - decision_point(corner, range_select, rail + 1e-4, temp) - margin) / 1e-4;
      rail = rail - margin / slope;
    end
    return rail;
  endfunction

endpackage
