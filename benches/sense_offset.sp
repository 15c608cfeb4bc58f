* Hushbank sense amplifier offset and read split
.param vdd=1.2

* Supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* Drive the clock through a kit buffer
vclk_src clk_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
xclk_buf clk clk_src vbench 0 sg13g2_buf_2

* Time the read as the macro does, with the write gate held open
xwlen wl_en clk vddd vddd 0 sg13g2_and2_2
xwldly wl_dly wl_en vddd 0 sg13g2_dlygate4sd3_1
xsaeg sae_g wl_dly vddd vddd 0 sg13g2_and2_1
xsaebuf sae sae_g vddd 0 sg13g2_buf_4
xpre pre_n wl_en wl_dly 0 vddd 0 sg13g2_or3_2

* Drive the read row
xwl wl vddd vddd wl_en vddd 0 sg13g2_and3_2

* Load wl_en with the other 15 wordline drivers and the write gate, 2.3 fF each
cwl_en_load wl_en 0 37f

* Place the read cell at the far end of the wordline wire
rwl wl wl_far 15.8
cwl_near wl 0 3.52f
cwl_far wl_far 0 3.52f
xcell bl blb wl_far cell_q cell_qb vdd 0 0 hb_bitcell
.ic v(cell_q)=0 v(cell_qb)={vdd}

* Load the row with the pass gates of the other 15 cells, 0.52 fF each
cwl_cells wl_far 0 7.8f

* Read the cell through its column and a 40 fF bitline
xcol bl blb pre_n 0 0 0 vdd 0 0 hb_column
cbl bl 0 40f
cblb blb 0 40f
xsense bl blb sae q vddd 0 hb_sense
xq_load q_load q vbench 0 sg13g2_inv_1
cq_load q 0 5f

* Start this amplifier at Q = 1, so that reading the stored 0 shows its decision time
.ic v(xsense.latch)={vdd} v(xsense.latch_b)=0

* Feed the amplifier under search through a bitline-like source impedance
vbl_src bl_src 0 {vdd}
rbl bl_src bl_test 50k
cbl_test bl_test 0 40f
vblb_src blb_src 0 {vdd}
rblb blb_src blb_test 50k
cblb_test blb_test 0 40f
xoffset bl_test blb_test sae q_test vddd 0 hb_sense
xq_test_load q_test_load q_test vbench 0 sg13g2_inv_1
cq_test_load q_test 0 5f

* Load SAE with the other 14 sense amplifiers, 6.4 fF each, and 7 fF of wire
csae_load sae 0 97f

.control
save v(vdd) v(sae) v(bl) v(blb) v(q) v(q_test) v(xoffset.set) v(xoffset.reset)

* Read the cell once
tran 5p 3.5n
let supply = v(vdd)[0]
let half = supply/2
meas tran sae_time when v(sae)=$&half rise=1
meas tran q_time when v(q)=$&half fall=1
let difference = v(blb)-v(bl)
meas tran split find difference when v(sae)=$&half rise=1
let split_mv = 1000*split
let decision_ps = 1e12*(q_time-sae_time)
let common = supply-split/2
print split_mv decision_ps
* Keep the search state in shell variables, because every tran starts a new plot
* and the vectors of the last one can no longer be read
set supply = "$&supply"
set half = "$&half"
set common = "$&common"
set split_mv = "$&split_mv"

* Search the input offset. Probe zero, then step away from it towards the decision,
* doubling the step, until the decision flips, then bisect the bracket down to 0.25 mV.
* Every probe of the first stage must give a clean decision.
set failed = 0
set found = 0
set done = 0
set level = 0
set step = 0.016
set low = -1
set high = 1
repeat 16
  if $done = 0
    let bl_level = $common + $level/2
    let blb_level = $common - $level/2
    alter vbl_src dc = $&bl_level
    alter vblb_src dc = $&blb_level

    * Stop at 2.5 ns where set or reset of the latch has fired, because the 5 ps steps
    * after the decision cost a third of the run. Run to 3.5 ns and read Q otherwise.
    set upper = -1
    tran 5p 2.5n
    meas tran set_end find v(xoffset.set) at=2.4n
    meas tran reset_end find v(xoffset.reset) at=2.4n
    if set_end > 0.8*$supply and reset_end < 0.2*$supply
      set upper = 1
    end
    if reset_end > 0.8*$supply and set_end < 0.2*$supply
      set upper = 0
    end
    if $upper = -1
      tran 5p 3.5n
      meas tran q_end find v(q_test) at=3.4n
      if q_end > 0.2*$supply and q_end < 0.8*$supply and $found = 0
        set failed = 1
      end
      set upper = 0
      if q_end > $half
        set upper = 1
      end
    end
    if $upper = 1
      set high = $level
    else
      set low = $level
    end

    * Step out, or bisect once the decision has flipped
    if $found = 0
      if $low > -1 and $high < 1
        set found = 1
      else
        if $level = 0
          let next = $step
          if $upper = 1
            let next = -$step
          end
        else
          let next = 2*$level
        end
        if abs(next) > 0.256
          set failed = 1
          set done = 1
        end
        set level = "$&next"
      end
    end
    if $found = 1
      let width = $high - $low
      if width > 0.25e-3
        let middle = ($low + $high)/2
        set level = "$&middle"
      else
        set done = 1
      end
    end
  end
end

* Report
if $done = 0
  set failed = 1
end
if $failed = 0
  let offset_mv = 500*($low + $high)
  let margin_mv = $split_mv - abs(offset_mv)
  print offset_mv margin_mv
else
  echo "Error: the offset search ended without a clean decision on both sides"
end
.endc
