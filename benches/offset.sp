Sense amplifier input offset

* Bitline drive sits at VDD - 50 mV in common mode: at SAE one line is still
* near VDD and the other is about a 100 mV split below it.
.param corner_index=0
.param common='vdd - 0.05'

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bitline pair of column 0, split by two series sources
vcommon cm 0 {common}
vplus bls cm dc 0
vminus cm blbs dc 0
rbl bls bl0 500
rblb blbs blb0 500
cbl bl0 vss 20f
cblb blb0 vss 20f

* idle column 1, precharged
vidle idle 0 {vdd}
rbl1 idle bl1 500
rblb1 idle blb1 500
cbl1 bl1 vss 20f
cblb1 blb1 vss 20f

* column select, A0 low picks column 0
va0 a0s 0 0
ra0 a0s a0 500
xmux bl0 blb0 bl1 blb1 dl dlb a0 vdd vss column_mux

* local data lines
cdl dl vss 2f
cdlb dlb vss 2f

* amplifier under test
vsae saes 0 pwl(0 0 0.5n 0 0.6n {vdd})
rsae saes sae 500
xsa dl dlb sae q vdd vss sense_amp
cq q vss 10f

* Offset definition
* The offset is the input DL - DLB at which the decision flips, in mV at the
* amplifier's DL and DLB pins (behind the mux). Positive means DL must sit
* above DLB by that much before Q goes high. The decision is Q at 4 ns
* against VDD/2, and Q high means DL won. Both ends of the +/-512 mV range
* are checked first, then 15 halvings leave a 31 uV bracket whose middle is
* the figure, so the resolution is 31 uV.
*
* Mismatch draw
* The input is stepped by altering the two series sources to d/2 and running
* tran again without a reset. alterparam would need a reset, and a reset can
* draw the kit's mismatch again, so one draw must hold for the whole search.
* The search runs twice on the same draw and offset_repeat_mv is the second
* result. If the two differ by more than the resolution the deck prints an
* error and no offset_mv, which voids the sample.
.control
set num_threads=1

* keep the search state in its own plot, since each tran opens a new one
setplot new
set state = $curplot
let span = 0.512
let offsets = vector(2)
let pass = 0
let failed = 0

while pass lt 2
  * check the range ends
  let half = -span/2
  alter vplus dc = $&half
  alter vminus dc = $&half
  tran 10p 4n
  let decided = v(q)[length(v(q)) - 1] gt v(vdd)[0]/2
  set decision = $&decided
  set result = $curplot
  setplot $state
  destroy $result
  let qlow = $decision

  let half = span/2
  alter vplus dc = $&half
  alter vminus dc = $&half
  tran 10p 4n
  let decided = v(q)[length(v(q)) - 1] gt v(vdd)[0]/2
  set decision = $&decided
  set result = $curplot
  setplot $state
  destroy $result
  let qhigh = $decision

  if qlow or not qhigh
    echo "Error: offset outside +/-512 mV, no figure printed"
    let failed = 1
    break
  end

  * bisect the flip point
  let low = -span
  let high = span
  let count = 0
  while count lt 15
    let middle = (low + high)/2
    let half = middle/2
    alter vplus dc = $&half
    alter vminus dc = $&half
    tran 10p 4n
    let decided = v(q)[length(v(q)) - 1] gt v(vdd)[0]/2
    set decision = $&decided
    set result = $curplot
    setplot $state
    destroy $result
    if $decision
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  let offsets[pass] = 1000*(low + high)/2
  let pass = pass + 1
end

* report
if failed eq 0
  let offset_mv = offsets[0]
  let offset_repeat_mv = offsets[1]
  let repeat_diff_mv = offsets[1] - offsets[0]
  let resolution_mv = 1000*2*span/2^15
  print offset_repeat_mv
  print repeat_diff_mv
  if abs(repeat_diff_mv) gt resolution_mv
    echo "Error: repeated search on the same draw moved by more than the resolution, no figure printed"
  else
    print offset_mv
  end
end
.endc

.end
