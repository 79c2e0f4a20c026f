Senseamp input offset, one sample

* offset_mv is the BL minus BLB split at which the decision changes: a larger
* split gives OUT = 1, a smaller one OUT = 0. A positive offset means that the
* amplifier needs BL above BLB to balance.

.param vdd=1.2
.param split=0

* Precharged bitlines, one pulled down by the split
Vbl blsource 0 pwl(0 {vdd} 0.1n {vdd} 0.6n {vdd-max(-split,0)})
Vblb blbsource 0 pwl(0 {vdd} 0.1n {vdd} 0.6n {vdd-max(split,0)})
Rbl blsource bl 2k
Rblb blbsource blb 2k
Cbl bl 0 25f
Cblb blb 0 25f

* Sense enable with an 80 ps edge
Vsae saesource 0 pwl(0 0 1n 0 1.08n {vdd})
Rsae saesource sae 100

* Amplifier
Vdd vdd 0 {vdd}
Xsa bl blb sae out outb vdd 0 0 senseamp
.include ../spice/senseamp.spice

* Output latch inputs
Xlatchn latch out 0 0 sg13_lv_nmos w=0.3u l=0.13u
Xlatchp latch out vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xlatchbn latchb outb 0 0 sg13_lv_nmos w=0.3u l=0.13u
Xlatchbp latchb outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

.control
set num_threads=1
save out outb vdd

* Search range in volts, and bisection steps after both ends. The range is
* off-centre so that no probe lands exactly on the balance of a symmetric
* amplifier, which would stay metastable and stop the search.
set low = -0.15
set high = 0.16
let steps = 11

* Probe both ends first, then bisect. Every probe must resolve to a full
* swing, and the ends must resolve opposite ways, else the search stops
* with an error and prints no offset.
let probe_index = 0
set failed = 0
while probe_index < steps + 2
  if probe_index = 0
    let probe = $low
  else
    if probe_index = 1
      let probe = $high
    else
      let probe = ($low + $high) / 2
    end
  end
  set probe = "$&probe"
  let probe_index = probe_index + 1
  set index = "$&probe_index"

  alterparam split = $probe
  reset
  tran 2p 5n

  * Read the decision at the end of the run
  let last = length(time) - 1
  let swing = (v(out)[last] - v(outb)[last]) / v(vdd)[last]
  if abs(swing) < 0.8
    echo "Error: offset search: no decision at a split of $probe V (out - outb $&swing of vdd)"
    set failed = 1
    break
  end
  if swing > 0
    set decision = 1
  else
    set decision = 0
  end
  echo "probe $index: split $probe V gives OUT $decision"

  * Check the ends, then narrow the bracket
  if probe_index = 1
    if $decision = 1
      echo "Error: offset search: OUT = 1 at the low end, $low V"
      set failed = 1
      break
    end
  else
    if probe_index = 2
      if $decision = 0
        echo "Error: offset search: OUT = 0 at the high end, $high V"
        set failed = 1
        break
      end
    else
      if $decision = 1
        set high = $probe
      else
        set low = $probe
      end
    end
  end
  destroy all
end

if $failed = 0
  let offset = ($low + $high) / 2 * 1000
  echo "offset_mv = $&offset"
end
.endc
.end
