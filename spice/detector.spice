* Maytrip detector core

* Ports: VDD VSS EN EVAL RSEL FLAG
.subckt detector VDD VSS EN EVAL RSEL FLAG
xdetect  VDD VSS EN VDET TAP_HI detect
xrange   VDD VSS RSEL VDET TAP_HI VCMP rangesw
xcompare VDD VSS EVAL VCMP VOUT compare
xlatch   VDD VSS EVAL VOUT FLAG latch
.ends detector
