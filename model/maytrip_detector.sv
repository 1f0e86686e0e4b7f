// Maytrip detector real-number model

// The detect node and the compare's switching point are lines in VDD whose
// coefficients follow the die temperature T, each quadratic in T about 27 C
// and fitted per setting within 30 mV of that setting's trip at -40, 27 and
// 125 C (parameter package). The diode's node adds its weak-inversion drain
// term, with the slope factor n of its own sweep:
//   Vdet = a_det(T) + b_det(T) VDD - n UT ln(1 - exp(-Vdet/UT))
//   VCMP = Vdet + k(T) (VDD - Vdet)
// with the tap fraction k (0 at the 1.10 V setting). FLAG latches high at
// EVAL's fall when
//   VCMP > a_sw(T) + b_sw(T) VDD + dynamic offset(T) + latch offset(T)
// with both offsets referred to the compare input (equations package).
// CORNER picks the corner's coefficients (TT, SS_COLD_RLOW, SS_COLD_RHIGH,
// FF_HOT_RLOW, FF_HOT_RHIGH), and temp is the die temperature in C.
module maytrip_detector #(
  parameter int CORNER = maytrip_detector_params::TT
) (
  input  real  vdd,
  input  real  temp,
  input  logic en,
  input  logic eval,
  input  logic rsel,
  output logic flag
);
  import maytrip_detector_params::*;
  import maytrip_detector_equations::*;

  initial
    if (!characterised(CORNER))
      $fatal(1, "maytrip_detector: the parameter package holds no corner %0d", CORNER);

  // Latch at EVAL's fall
  // A disabled detector keeps its last flag, as the hold stage does.
  initial flag = 1'b0;

  always @(negedge eval)
    if (en === 1'b1)
      flag <= compare_input(CORNER, rsel, vdd, temp) > decision_point(CORNER, rsel, vdd, temp);

endmodule
