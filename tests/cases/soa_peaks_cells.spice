* Cells of a hand-made stage for scripts/soa_peaks.py
.subckt inv_cell Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends inv_cell

.subckt stage VDD VSS IN OUT
XU1 MID IN VDD VSS inv_cell
XM1 OUT MID HI HI sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XC1 HI VSS cap_cmim w=5e-6 l=5e-6 m=1
.ends
