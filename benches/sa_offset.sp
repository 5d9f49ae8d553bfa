AGORAM sense amplifier input offset by bisection

vsup vdd 0 {vdd}
vperi vddp 0 {vdd}

* bitlines held near the precharge level through a source resistance
vbl bl_src 0 {vdd}
vblb blb_src 0 {vdd}
rbl bl_src bl 5k
rblb blb_src blb 5k

* bitline load, estimate
cbl bl 0 35f
cblb blb 0 35f

* sense enable through a kit buffer
vsae_in sae_in 0 pwl(0 0 1n 0 1.1n {vdd})
xsae_buf sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

xsa bl blb sae dout vddp vdd 0 agoram_sense_amp

* output isolation gate, as a load
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2

* Every decision starts with the SR latch holding 0, so that a 1 must flip it. Left to the
* operating point, the held value is arbitrary.
.nodeset v(dout)=0 v(xsa.dout_b)={vdd}

.control
save v(vdd) v(dout) v(xsa.dout_b) v(xsa.out_bl) v(xsa.out_blb)
op
let common = v(vdd) - 0.075
let rail_low = 0.1 * v(vdd)
let rail_high = 0.9 * v(vdd)
set common = $&common
set rail_low = $&rail_low
set rail_high = $&rail_high

* Bisection on the split bl - blb. Fourteen halvings from 100 mV reach 200 mV either way
* and end within 15 uV.
set diff = 0
set step = 0.1
set ones = 0
set zeros = 0
set unsettled = 0
repeat 14
  let bl_level = $common + $diff / 2
  let blb_level = $common - $diff / 2
  alter vbl dc = $&bl_level
  alter vblb dc = $&blb_level
  tran 10p 4n

  * a decision counts only with both latches settled on opposite rails
  let last = length(v(dout)) - 1
  let dout_end = v(dout)[last]
  let dout_b_end = v(xsa.dout_b)[last]
  let out_bl_end = v(xsa.out_bl)[last]
  let out_blb_end = v(xsa.out_blb)[last]
  let read_one = dout_end gt $rail_high and dout_b_end lt $rail_low and out_bl_end lt $rail_low and out_blb_end gt $rail_high
  let read_zero = dout_end lt $rail_low and dout_b_end gt $rail_high and out_bl_end gt $rail_high and out_blb_end lt $rail_low
  if read_one
    let count = $ones + 1
    set ones = $&count
    let next = $diff - $step
  else
    if read_zero
      let count = $zeros + 1
      set zeros = $&count
      let next = $diff + $step
    else
      let count = $unsettled + 1
      set unsettled = $&count
      let next = $diff
    end
  end
  set diff = $&next
  let halved = $step / 2
  set step = $&halved
  destroy all
end

* offset in mV, positive when bl must sit above blb to read 1
if $unsettled gt 0
  echo "Error: sa_offset: $unsettled decisions left a latch unsettled, no offset"
else
  if $ones eq 0 or $zeros eq 0
    echo "Error: sa_offset: every decision read the same value, the offset is beyond 200 mV"
  else
    let offset_mv = $diff * 1000
    echo "offset = $&offset_mv"
  end
end
.endc

.end
