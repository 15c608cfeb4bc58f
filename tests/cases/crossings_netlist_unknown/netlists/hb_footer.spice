* hb_footer
.subckt hb_footer VVSS SLEEP VDD VSS
.ends hb_footer
