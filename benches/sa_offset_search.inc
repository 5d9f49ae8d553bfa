* Offset search of a sense amplifier by bisection, shared by the schematic and drawn benches
* The deck ties sa_dout_b, sa_out_bl and sa_out_blb to its amplifier's latch nodes.
.control
save v(vdd) v(dout) v(sa_dout_b) v(sa_out_bl) v(sa_out_blb)
op
let common = v(vdd) - 0.075
let rail_low = 0.1 * v(vdd)
let rail_high = 0.9 * v(vdd)
set common = $&common
set rail_low = $&rail_low
set rail_high = $&rail_high

set worst = 0
set have = 0
set failed = 0
foreach held 0 1
  alterparam held = $held
  reset

  * Bisection on the split bl - blb. Fourteen halvings from 100 mV reach 200 mV either way
  * and end within 15 uV. A decision that has not settled by the end of the run is taken as the
  * offset once the step is under 0.1 mV, because the split is then within 0.2 mV of the offset
  * and the latch is near balance. Earlier, it is an error.
  set diff = 0
  set step = 0.1
  set ones = 0
  set zeros = 0
  set unsettled = 0
  set balanced = 0
  repeat 14
    if $balanced eq 0
      let bl_level = $common + $diff / 2
      let blb_level = $common - $diff / 2
      alter vbl dc = $&bl_level
      alter vblb dc = $&blb_level
      tran 10p 4n

      * a decision counts only with both latches settled on opposite rails
      let last = length(v(dout)) - 1
      let dout_end = v(dout)[last]
      let dout_b_end = v(sa_dout_b)[last]
      let out_bl_end = v(sa_out_bl)[last]
      let out_blb_end = v(sa_out_blb)[last]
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
          if $step lt 1e-4
            set balanced = 1
          else
            let count = $unsettled + 1
            set unsettled = $&count
          end
          let next = $diff
        end
      end
      set diff = $&next
      let halved = $step / 2
      set step = $&halved
      destroy all
    end
  end

  * offset in mV, positive when bl must sit above blb to read 1
  if $unsettled gt 0
    echo "Error: sa_offset: holding $held, $unsettled decisions left a latch unsettled, no offset"
    set failed = 1
  else
    if $ones eq 0 or $zeros eq 0
      echo "Error: sa_offset: holding $held, every decision read the same value, the offset is beyond 200 mV"
      set failed = 1
    else
      let offset_now = $diff * 1000
      echo "offset_held_$held = $&offset_now"
      if $have eq 0
        set worst = $&offset_now
        set have = 1
      else
        if abs(offset_now) gt abs($worst)
          set worst = $&offset_now
        end
      end
    end
  end
end

if $failed eq 0
  echo "offset = $worst"
end

* run time and size for the log
rusage time space
.endc
