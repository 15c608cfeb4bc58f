* hb_footer, extracted by Magic
.subckt hb_footer VVSS SLEEP VDD VSS
.ends hb_footer
