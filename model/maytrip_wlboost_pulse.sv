// Maytrip model wordline pulses

// A boosted and a plain 10 ns pulse at a held rail, each with BOOST_EN
// turned over in the middle of the pulse, which must not move WL. The
// boosted pulse's WL over VDD is the model's boost ratio at CORNER.
`timescale 1ns / 1ps
module maytrip_wlboost_pulse #(
  parameter int CORNER = maytrip_detector_params::TT
);
  real vdd = 1.08;
  logic wl_in = 1'b0, boost_en = 1'b0;
  real wl;
  integer failures = 0;

  maytrip_wlboost #(.CORNER(CORNER)) stage (.vdd(vdd), .wl_in(wl_in), .boost_en(boost_en), .wl(wl));

  // One pulse; WL sampled before and after BOOST_EN turns over
  task automatic pulse(input logic decision, output real level);
    real settled;
    boost_en = decision;
    #20 wl_in = 1'b1;
    #4 settled = wl;
    boost_en = !decision;
    #5 level = wl;
    if (level != settled) failures = failures + 1;
    #1 wl_in = 1'b0;
    #1 if (wl != 0.0) failures = failures + 1;
  endtask

  real boosted_level, plain_level;

  initial begin
    pulse(1'b1, boosted_level);
    pulse(1'b0, plain_level);
    if (plain_level != vdd) failures = failures + 1;
    if (failures != 0) $display("model pulses failed: %0d wrong levels", failures);
    $display("model_boost_ratio %.6f", boosted_level / vdd);
    $display("model_plain_ratio %.6f", plain_level / vdd);
    $finish;
  end
endmodule
