* hb_sense
.subckt hb_sense BL BLB SAE Q VDDD VSS
.ends hb_sense
