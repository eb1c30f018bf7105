* Replica generator trim sweep

* The generator reads eleven times at each trim code, from the operating
* point and then back to back. Figures:
* - step_min_ps, step_max_ps: smallest and largest change of SAE delay
*   between adjacent codes, over the first and the eleventh read. SAE delay
*   is RWL rising through 50 % to SAE rising through 50 %. A negative step
*   is a non-monotonic code.
* - trim_history_pct: worst change of SAE delay from the first read to the
*   eleventh, in percent of the first, over all codes
* - replica_discharge_ps: code 1, first read, RWL rising through 50 % to
*   the detector output DET rising through 50 %
* - restore_code7_ps: code 7, first read, RPCH_B falling through 50 % to
*   RBLM back within 20 mV of VDD
* - rblm_low_code1_v: lowest RBLM at code 1 in the first read

.param corner_index=0
.param code=0
.include spice/replica_wordline.spice
.include spice/replica_column.spice

* RWL driver and SAE loads stay schematic
* The replica wordline and the eight amplifiers are the macro's own schematic
* cells, included here so that the drawn column's sign-off can run this deck.
.include build/xschem/predecoder.spice
.include build/xschem/row_gate.spice
.include build/xschem/wordline_driver.spice
.include build/xschem/replica_wordline_driver.spice
.include build/xschem/wordline_load.spice
.include build/xschem/sense_amp.spice

* Supplies and trim pins
vdd VDD 0 {vdd}
vss VSS 0 0
vtrim0 TRIM0 0 {vdd*(code - 2*floor(code/2))}
vtrim1 TRIM1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 TRIM2 0 {vdd*floor(code/4)}

* Read cycle of 4 ns, as the timing control runs it
* RPCH_B rises first, then RWLEN rises and ARM rises with RWL. DET ends
* RWL. RWLEN falls once SAE is up even for code 7 at ss, then RPCH_B
* falls to restore the lines and ARM falls to reset SAE.
vrwlen RWLEN_SRC 0 pwl 0 0 0.3n 0 0.4n {vdd} 2.4n {vdd} 2.5n 0 4n 0 r=0
vrpch RPCH_SRC 0 pwl 0 0 0.1n 0 0.2n {vdd} 2.6n {vdd} 2.7n 0 4n 0 r=0
varm ARM_SRC 0 pwl 0 0 0.5n 0 0.6n {vdd} 2.7n {vdd} 2.8n 0 4n 0 r=0
vdlb DLB_SRC 0 {vdd-0.1}

* Replica wordline, ended by the detector as in the macro
rrwlen RWLEN_SRC rwlen 500
xrwl rwlen DET RWL VDD VSS replica_wordline
cwire_rwl RWL VSS 10.4f

* Generator
rrpch RPCH_SRC rpch_b 500
rarm ARM_SRC arm 500
xgen RWL rpch_b TRIM0 TRIM1 TRIM2 arm SAE RBLM DET VDD VSS replica_column

* Eight amplifiers on SAE
cwire_sae SAE VSS 13.5f
rdlb DLB_SRC dlb 500
xsa0 VDD dlb SAE q0 VDD VSS sense_amp
xsa1 VDD dlb SAE q1 VDD VSS sense_amp
xsa2 VDD dlb SAE q2 VDD VSS sense_amp
xsa3 VDD dlb SAE q3 VDD VSS sense_amp
xsa4 VDD dlb SAE q4 VDD VSS sense_amp
xsa5 VDD dlb SAE q5 VDD VSS sense_amp
xsa6 VDD dlb SAE q6 VDD VSS sense_amp
xsa7 VDD dlb SAE q7 VDD VSS sense_amp

.control
set num_threads=1

* Sweep the codes, one run each from the operating point
* A failed meas in ngspice keeps the value of an earlier run, so each
* measure starts from -1 and a code whose measure failed stops the figures.
let first = vector(8)
let warm = vector(8)
let discharge = vector(8)
let restore = vector(8)
let rblm_low = vector(8)
let failed = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  save v(VDD) v(RWL) v(SAE) v(DET) v(RBLM) v(rpch_b)
  tran 20p 44n
  let half = v(VDD)[0]/2
  let near = v(VDD)[0] - 0.02
  let delay_first = -1
  let delay_warm = -1
  let delay_det = -1
  let delay_restore = -1
  meas tran delay_first trig v(RWL) val=$&half rise=1 targ v(SAE) val=$&half rise=1
  meas tran delay_warm trig v(RWL) val=$&half rise=11 targ v(SAE) val=$&half rise=11
  meas tran delay_det trig v(RWL) val=$&half rise=1 targ v(DET) val=$&half rise=1
  meas tran delay_restore trig v(rpch_b) val=$&half fall=1 targ v(RBLM) val=$&near rise=1
  meas tran low_first min v(RBLM) from=0 to=2.6n
  if delay_first <= 0 | delay_warm <= 0 | delay_det <= 0 | delay_restore <= 0
    echo "trim: code $code has a measure that failed"
    let const.failed = const.failed + 1
  end
  let first[$code] = delay_first
  let warm[$code] = delay_warm
  let discharge[$code] = delay_det
  let restore[$code] = delay_restore
  let rblm_low[$code] = low_first
end

* Steps and history over the codes
setplot const
let steps_first = first[1,7] - first[0,6]
let steps_warm = warm[1,7] - warm[0,6]
let step_min_ps = 1e12*min(vecmin(steps_first), vecmin(steps_warm))
let step_max_ps = 1e12*max(vecmax(steps_first), vecmax(steps_warm))
let trim_history_pct = 100*vecmax(abs(warm - first)/first)
let replica_discharge_ps = 1e12*discharge[1]
let restore_code7_ps = 1e12*restore[7]
let rblm_low_code1_v = rblm_low[1]
let sae_first_ps = 1e12*first
let sae_warm_ps = 1e12*warm
print sae_first_ps sae_warm_ps
if failed > 0
  echo "trim: no figures, $&failed codes without a measure"
else
  print step_min_ps step_max_ps trim_history_pct replica_discharge_ps restore_code7_ps rblm_low_code1_v
end
.endc

.end
