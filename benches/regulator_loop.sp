* Hushbank regulator loop gain alone, deep and light, into a fixed array load
.param vdd=1.2 vref_light=0.20 vref_deep=0.40 deep=1 iload=20n

* supplies
vvdd vdd 0 {vdd}
vvdd_ref vdd_ref 0 {vdd}
vvddr vddr 0 {vdd}
vvddd vddd 0 {vdd}

* mode select through kit cells
vmode mode 0 {deep*vdd}
xdeep_buf deep mode vddd 0 sg13g2_buf_1
xdeep_inv deep_n mode vddd 0 sg13g2_inv_1

* always-on reference
vrefl_src vrefl_src 0 {vref_light}
rrefl vrefl_src vrefl 50k
crefl vrefl 0 1p
vrefd_src vrefd_src 0 {vref_deep}
rrefd vrefd_src vrefd 50k
crefd vrefd 0 1p
iibias ibias 0 1n
ribias ibias 0 100g

* regulator, loop broken at the sense input
xregulator vvss vsense vrefl vrefd deep deep_n ibias vddr 0 hb_regulator
vloop vsense vvss dc 0 ac 1

* array load: the MIM capacitor and 20 nA from VDD through a long PMOS mirror
* The mirror's reference leg has its own supply, so i(vvdd) is the load alone.
xcload vvss 0 cap_cmim w=21.5e-6 l=21.5e-6 m=1
iload_ref load_ref 0 {iload}
xload_ref load_ref load_ref vdd_ref vdd_ref sg13_lv_pmos w=1u l=10u ng=1 m=1 ad=0.19p as=0.19p pd=2.38u ps=2.38u
xload vvss load_ref vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1 ad=0.19p as=0.19p pd=2.38u ps=2.38u

.control
* measure the deep-mode loop
alterparam deep=1
reset
op
let vvss_deep_mv = 1000*v(vvss)
let offset_deep_mv = 1000*(v(vvss) - v(vrefd))
let load_deep_na = -1e9*i(vvdd)
print vvss_deep_mv offset_deep_mv load_deep_na
if abs(offset_deep_mv) gt 30
  echo "Error: VVSS is not regulated at the deep-mode operating point"
end
ac dec 20 10m 100meg
let loop_deep = -v(vvss)/v(vsense)
let loop_deep_db = db(loop_deep)
let loop_deep_deg = 180/pi*cph(loop_deep)
let dc_gain_deep_db = loop_deep_db[0]
print dc_gain_deep_db
meas ac ugf_deep_hz when loop_deep_db=0 fall=last
meas ac phase_deep_deg find loop_deep_deg at=ugf_deep_hz
let pm_deep_deg = 180 + phase_deep_deg
print pm_deep_deg

* measure the light-mode loop
alterparam deep=0
reset
op
let vvss_light_mv = 1000*v(vvss)
let offset_light_mv = 1000*(v(vvss) - v(vrefl))
let load_light_na = -1e9*i(vvdd)
print vvss_light_mv offset_light_mv load_light_na
if abs(offset_light_mv) gt 30
  echo "Error: VVSS is not regulated at the light-mode operating point"
end
ac dec 20 10m 100meg
let loop_light = -v(vvss)/v(vsense)
let loop_light_db = db(loop_light)
let loop_light_deg = 180/pi*cph(loop_light)
let dc_gain_light_db = loop_light_db[0]
print dc_gain_light_db
meas ac ugf_light_hz when loop_light_db=0 fall=last
meas ac phase_light_deg find loop_light_deg at=ugf_light_hz
let pm_light_deg = 180 + phase_light_deg
print pm_light_deg
.endc
.end
