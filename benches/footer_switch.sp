* Footer switch on-resistance and off current
* iread is 16 cells reading at once, each drawing 29 uA at ss.
.param vdd=1.2 iread=470u vlevel=0.40

* Supply the drivers
vvdd vdd 0 {vdd}
vvss vss 0 0

* Close the footer, then push the read current into VVSS
von_src on_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xon_buf sleep_on on_src vdd vss sg13g2_buf_1
ion vss vvss_on pwl(0 0 40n 0 60n {iread})
xon vvss_on sleep_on vdd vss hb_footer

* Open the footer, then hold VVSS at the deep level
voff_src off_src 0 pwl(0 0 10n 0 10.1n {vdd})
xoff_buf sleep_off off_src vdd vss sg13g2_buf_1
vlevel vvss_off 0 pwl(0 0 40n 0 60n {vlevel})
xoff vvss_off sleep_off vdd vss hb_footer

* Measure the on-resistance and the bounce it gives
.meas tran ron_ohm avg par('v(vvss_on)/iread') from=150n to=200n
.meas tran bounce_mv param='1000*ron_ohm*iread'

* Measure the current that the level source feeds into VVSS
.meas tran off_na avg par('-1e9*i(vlevel)') from=1.5u to=2u

.save v(vvss_on) i(vlevel)
.tran 1n 2u 0 10n
.end
