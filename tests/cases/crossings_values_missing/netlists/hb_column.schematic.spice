* hb_column
.subckt hb_column BL BLB PRE_N WE D DN VDD VVSS VSUB
.ends hb_column
