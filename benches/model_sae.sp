Nitrow model block: replica generator at every trim code

.param code=0
.include spice/replica_wordline.spice
.include spice/replica_column.spice
.include build/xschem/timing_control.spice

* supplies and trim pins at the swept code
vdd vdd 0 {vdd}
vtrim0 trim0_drive 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1_drive 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2_drive 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rtrim0 trim0_drive TRIM0 500
rtrim1 trim1_drive TRIM1 500
rtrim2 trim2_drive TRIM2 500

* one read
vclk clk_drive 0 pwl 0 0 0.45n 0 0.55n {vdd}
ven en_drive 0 {vdd}
vwe we_drive 0 0
rclk clk_drive CLK 500
ren en_drive EN 500
rwe we_drive WE 500

* timing control, which drives RWLEN, ARM and RPCH_B as in the macro,
* and the loads of its other outputs
xtiming CLK EN WE RWL SAE PCH_B WLEN RWLEN RPCH_B WDEN ARM IDLE vdd 0 timing_control
xwlen_load vdd vdd pl0_b pl1_b pl2_b pl3_b vdd 0 WLEN predecoder
cwire_wlen WLEN 0 3f
cwire_rwlen RWLEN 0 3f
cwire_pch PCH_B 0 13.5f
cwire_wden WDEN 0 10.4f
xpch0 pbl0 pblb0 PCH_B vdd precharge
xpch1 pbl1 pblb1 PCH_B vdd precharge
xpch2 pbl2 pblb2 PCH_B vdd precharge
xpch3 pbl3 pblb3 PCH_B vdd precharge
xpch4 pbl4 pblb4 PCH_B vdd precharge
xpch5 pbl5 pblb5 PCH_B vdd precharge
xpch6 pbl6 pblb6 PCH_B vdd precharge
xpch7 pbl7 pblb7 PCH_B vdd precharge
xpch8 pbl8 pblb8 PCH_B vdd precharge
xpch9 pbl9 pblb9 PCH_B vdd precharge
xpch10 pbl10 pblb10 PCH_B vdd precharge
xpch11 pbl11 pblb11 PCH_B vdd precharge
xpch12 pbl12 pblb12 PCH_B vdd precharge
xpch13 pbl13 pblb13 PCH_B vdd precharge
xpch14 pbl14 pblb14 PCH_B vdd precharge
xpch15 pbl15 pblb15 PCH_B vdd precharge

* replica wordline, ended by the detector
xrwl RWLEN DET RWL vdd 0 replica_wordline
cwire_rwl RWL 0 10.4f

* generator and its wires
xgen RWL RPCH_B TRIM0 TRIM1 TRIM2 ARM SAE RBLM DET vdd 0 replica_column
cwire_arm ARM 0 13.5f
cwire_rpch RPCH_B 0 13.5f

* eight amplifiers on SAE
cwire_sae SAE 0 13.5f
vdlb dlb_drive 0 {vdd-0.1}
rdlb dlb_drive dlb 500
xsa0 vdd dlb SAE q0 vdd 0 sense_amp
xsa1 vdd dlb SAE q1 vdd 0 sense_amp
xsa2 vdd dlb SAE q2 vdd 0 sense_amp
xsa3 vdd dlb SAE q3 vdd 0 sense_amp
xsa4 vdd dlb SAE q4 vdd 0 sense_amp
xsa5 vdd dlb SAE q5 vdd 0 sense_amp
xsa6 vdd dlb SAE q6 vdd 0 sense_amp
xsa7 vdd dlb SAE q7 vdd 0 sense_amp
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the codes, one read each from the operating point
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  save v(vdd) v(rwl) v(sae)
  tran 5p 4.5n
  wrdata model_sae_{$code}.txt v(vdd) v(rwl) v(sae)
end
.endc
.end
