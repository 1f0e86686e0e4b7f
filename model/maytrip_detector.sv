// Maytrip detector real-number model

// The detect node and the compare's switching point are lines in VDD, each
// fitted within 30 mV of its setting's own trip, so every line is fitted
// twice, once per setting. The compare input is
//   VCMP = Vdet + k (VDD - Vdet),  Vdet = DETECT_INTERCEPT + DETECT_SLOPE VDD
// with the tap fraction k (0 at the 1.10 V setting). FLAG latches high at
// EVAL's fall when VCMP lies above the switching point plus the dynamic and
// latch offsets, both referred to the compare input. The trip is where the
// two sides meet (TRIP_1V10 and TRIP_1V20 in the parameter package).
module maytrip_detector (
  input  real  vdd,
  input  logic en,
  input  logic eval,
  input  logic rsel,
  output logic flag
);
  import maytrip_detector_params::*;

  // Detect node
  function automatic real detect_node(input logic range_select, input real rail);
    return range_select ? DETECT_INTERCEPT_1V20 + DETECT_SLOPE_1V20 * rail
                        : DETECT_INTERCEPT_1V10 + DETECT_SLOPE_1V10 * rail;
  endfunction

  // Compare input through the range switch
  function automatic real compare_input(input logic range_select, input real rail);
    real vdet, tap;
    vdet = detect_node(range_select, rail);
    tap = range_select ? TAP_FRACTION_1V20 : TAP_FRACTION_1V10;
    return vdet + tap * (rail - vdet);
  endfunction

  // Switching point with the clocked offsets
  function automatic real decision_point(input logic range_select, input real rail);
    return range_select
      ? SWITCH_INTERCEPT_1V20 + SWITCH_SLOPE_1V20 * rail + DYNAMIC_OFFSET_1V20 + LATCH_OFFSET_1V20
      : SWITCH_INTERCEPT_1V10 + SWITCH_SLOPE_1V10 * rail + DYNAMIC_OFFSET_1V10 + LATCH_OFFSET_1V10;
  endfunction

  // Latch at EVAL's fall
  // A disabled detector keeps its last flag, as the hold stage does.
  initial flag = 1'b0;

  always @(negedge eval)
    if (en === 1'b1)
      flag <= compare_input(rsel, vdd) > decision_point(rsel, vdd);

endmodule
