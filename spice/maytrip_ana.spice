* Maytrip analog top

.include detector.spice

* Ports: VDD VSS EN EVAL RSEL FLAG WL_IN BOOST_EN WL
.subckt maytrip_ana VDD VSS EN EVAL RSEL FLAG WL_IN BOOST_EN WL
xdetector VDD VSS EN EVAL RSEL FLAG detector
xboost    VDD VSS WL_IN BOOST_EN WL wlboost
.ends maytrip_ana
