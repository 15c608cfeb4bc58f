* hb_regulator, extracted by Magic
.subckt hb_regulator VVSS VSENSE VREFL VREFD DEEP DEEP_N IBIAS VDDR VSS
.ends hb_regulator
