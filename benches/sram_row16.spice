* Sixteen-cell SRAM row

* Qn is the sense output of column n and reads the stored level of the cell's
* true node (the node on BL). It is valid from about 2 ns into a read pulse and
* stays low while the bit lines are precharged. Even columns write D, odd
* columns write not D.

* six-transistor cell
.subckt sram_cell WL BL BLB VDD VSS
* pull-down twice the access width, to hold a read with the wordline boosted
XPD1 X XB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPD2 XB X VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* access narrower than pull-down, wider than pull-up so a write wins
XAX1 BL WL X VSS sg13_lv_nmos w=0.20u l=0.13u
XAX2 BLB WL XB VSS sg13_lv_nmos w=0.20u l=0.13u
* pull-up at the kit's minimum width, the weakest of the three
XPU1 X XB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPU2 XB X VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends sram_cell

* column periphery
.subckt sram_column BL BLB VDD VSS PRE_N WE DT DF Q
* precharge and equalise
XPR1 BL PRE_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR2 BLB PRE_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.5u l=0.13u

* write drivers
* DT high pulls BLB low and writes a one into X; DF high pulls BL low and writes a zero.
XWT1 BLB WE WTN VSS sg13_lv_nmos w=1.0u l=0.13u
XWT2 WTN DT VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XWF1 BL WE WFN VSS sg13_lv_nmos w=1.0u l=0.13u
XWF2 WFN DF VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* sense inverter on BLB
* threshold skewed low so that it waits for a real discharge of BLB
XSN Q BLB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XSP Q BLB VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* bit-line wire and junctions of a 64-row column, 20 fF each
XCBL BL VSS cparasitic C=20f
XCBLB BLB VSS cparasitic C=20f
.ends sram_column

.subckt sram_row16 WL VDD VSS PRE_N WE D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
* data and its complement
XDN DN D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP DN D VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* cells
XC0 WL BL0 BLB0 VDD VSS sram_cell
XC1 WL BL1 BLB1 VDD VSS sram_cell
XC2 WL BL2 BLB2 VDD VSS sram_cell
XC3 WL BL3 BLB3 VDD VSS sram_cell
XC4 WL BL4 BLB4 VDD VSS sram_cell
XC5 WL BL5 BLB5 VDD VSS sram_cell
XC6 WL BL6 BLB6 VDD VSS sram_cell
XC7 WL BL7 BLB7 VDD VSS sram_cell
XC8 WL BL8 BLB8 VDD VSS sram_cell
XC9 WL BL9 BLB9 VDD VSS sram_cell
XC10 WL BL10 BLB10 VDD VSS sram_cell
XC11 WL BL11 BLB11 VDD VSS sram_cell
XC12 WL BL12 BLB12 VDD VSS sram_cell
XC13 WL BL13 BLB13 VDD VSS sram_cell
XC14 WL BL14 BLB14 VDD VSS sram_cell
XC15 WL BL15 BLB15 VDD VSS sram_cell

* wordline wire, 8 fF in four pieces along the row
XCW0 WL VSS cparasitic C=2f
XCW1 WL VSS cparasitic C=2f
XCW2 WL VSS cparasitic C=2f
XCW3 WL VSS cparasitic C=2f

* columns
XK0 BL0 BLB0 VDD VSS PRE_N WE D DN Q0 sram_column
XK1 BL1 BLB1 VDD VSS PRE_N WE DN D Q1 sram_column
XK2 BL2 BLB2 VDD VSS PRE_N WE D DN Q2 sram_column
XK3 BL3 BLB3 VDD VSS PRE_N WE DN D Q3 sram_column
XK4 BL4 BLB4 VDD VSS PRE_N WE D DN Q4 sram_column
XK5 BL5 BLB5 VDD VSS PRE_N WE DN D Q5 sram_column
XK6 BL6 BLB6 VDD VSS PRE_N WE D DN Q6 sram_column
XK7 BL7 BLB7 VDD VSS PRE_N WE DN D Q7 sram_column
XK8 BL8 BLB8 VDD VSS PRE_N WE D DN Q8 sram_column
XK9 BL9 BLB9 VDD VSS PRE_N WE DN D Q9 sram_column
XK10 BL10 BLB10 VDD VSS PRE_N WE D DN Q10 sram_column
XK11 BL11 BLB11 VDD VSS PRE_N WE DN D Q11 sram_column
XK12 BL12 BLB12 VDD VSS PRE_N WE D DN Q12 sram_column
XK13 BL13 BLB13 VDD VSS PRE_N WE DN D Q13 sram_column
XK14 BL14 BLB14 VDD VSS PRE_N WE D DN Q14 sram_column
XK15 BL15 BLB15 VDD VSS PRE_N WE DN D Q15 sram_column
.ends sram_row16
