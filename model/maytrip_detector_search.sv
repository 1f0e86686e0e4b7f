// Maytrip model trip search

// Held rail levels, three strobes each, bisected over 0.95 to 1.40 V as the
// transistor search does: FLAG after the third EVAL fall decides a probe.
// Nine bisections close the bracket to 0.9 mV. The die temperature comes
// from +temp=T (C), and the corner from the CORNER parameter.
`timescale 1ns / 1ps
module maytrip_detector_search #(
  parameter int CORNER = maytrip_detector_params::TT
);
  import maytrip_detector_params::*;
  import maytrip_detector_equations::*;

  real vdd = 1.2;
  real temp = 27.0;
  logic en = 1'b0, eval = 1'b0, rsel = 1'b0;
  logic flag;

  maytrip_detector #(.CORNER(CORNER)) detector (
    .vdd(vdd), .temp(temp), .en(en), .eval(eval), .rsel(rsel), .flag(flag));

  // Three strobes at a held rail
  task automatic probe(input real rail, output logic sagged);
    vdd = rail;
    en = 1'b1;
    repeat (3) begin
      #50 eval = 1'b1;
      #50 eval = 1'b0;
    end
    #12 sagged = flag;
    en = 1'b0;
    #38;
  endtask

  task automatic search(input logic range_select, output real trip);
    real low, high, target;
    logic sagged;
    low = 0.95;
    high = 1.40;
    rsel = range_select;
    probe(low, sagged);
    if (sagged !== 1'b1) begin
      $display("model trip search failed: FLAG low at %.3f V", low);
      $finish(1);
    end
    probe(high, sagged);
    if (sagged !== 1'b0) begin
      $display("model trip search failed: FLAG high at %.3f V", high);
      $finish(1);
    end
    repeat (9) begin
      target = (low + high) / 2;
      probe(target, sagged);
      if (sagged) low = target;
      else high = target;
    end
    trip = (low + high) / 2;
  endtask

  real trip_1v10, trip_1v20;

  initial begin
    if (!$value$plusargs("temp=%f", temp)) begin
      $display("model trip search failed: no +temp=T given");
      $finish(1);
    end
    search(1'b0, trip_1v10);
    search(1'b1, trip_1v20);
    $display("temperature %.1f", temp);
    $display("model_trip_1v10 %.6f", trip_1v10);
    $display("model_trip_1v20 %.6f", trip_1v20);
    $display("solved_trip_1v10 %.6f", solved_trip(CORNER, 1'b0, temp));
    $display("solved_trip_1v20 %.6f", solved_trip(CORNER, 1'b1, temp));
    $finish;
  end
endmodule
