* hb_bitcell
.subckt hb_bitcell BL BLB WL Q QB VDD VVSS VSUB
.ends hb_bitcell
