// Maytrip wordline boost real-number model

// Charge sharing between the bootstrap capacitor Cb, the boosted node's own
// parasitics Cp and the wordline load Cw gives, on a boosted pulse,
//   WL = VDD (2 Cb + Cp) / (Cb + Cp + Cw) = boost_ratio(CORNER) VDD
// with the ratio measured at the corner, at its own temperature, on the
// 16-cell row (parameter package). A plain pulse drives WL to VDD, and WL is
// low between pulses. BOOST_EN passes while WL_IN is low and holds through a
// pulse, so a pulse uses the decision made before it.
module maytrip_wlboost #(
  parameter int CORNER = maytrip_detector_params::TT
) (
  input  real  vdd,
  input  logic wl_in,
  input  logic boost_en,
  output real  wl
);
  import maytrip_detector_params::*;

  initial
    if (!characterised(CORNER))
      $fatal(1, "maytrip_wlboost: the parameter package holds no corner %0d", CORNER);

  // Boost decision, transparent while WL_IN is low
  logic boosted = 1'b0;

  always @(wl_in or boost_en)
    if (wl_in === 1'b0) boosted = boost_en;

  // Wordline level
  always @(wl_in or boosted or vdd)
    wl = (wl_in !== 1'b1) ? 0.0 : (boosted === 1'b1) ? boost_ratio(CORNER) * vdd : vdd;

endmodule
