Nitrow model block: bitline development and sense amplifier

.param corner_index=0
.include trim/codes.spice
.include spice/replica_wordline.spice
.include spice/replica_column.spice
.include build/xschem/timing_control.spice

* supplies and trim pins at the trimmed code
vdd vdd 0 {vdd}
vtrim0 trim0_drive 0 {vdd*trim_bit0}
vtrim1 trim1_drive 0 {vdd*trim_bit1}
vtrim2 trim2_drive 0 {vdd*trim_bit2}
rtrim0 trim0_drive TRIM0 500
rtrim1 trim1_drive TRIM1 500
rtrim2 trim2_drive TRIM2 500

* three reads at the macro benches' 7.5 ns period: column 1, column 0, column 1
* Row 0 holds a 0 in column 1 and a 1 in column 0, so Q rises in the
* second read and falls in the third. The low phase is the benches' 3 ns,
* because PCH_B waits for the timing control's delay gate after CLK falls.
vclk clk_drive 0 pwl 0 0 0.95n 0 1.05n {vdd} 5.45n {vdd} 5.55n 0
+ 8.45n 0 8.55n {vdd} 12.95n {vdd} 13.05n 0 15.95n 0 16.05n {vdd} 20.45n {vdd} 20.55n 0
ven en_drive 0 {vdd}
vwe we_drive 0 0
va0 a0_drive 0 pwl 0 {vdd} 7.0n {vdd} 7.1n 0 14.5n 0 14.6n {vdd}
rclk clk_drive CLK 500
ren en_drive EN 500
rwe we_drive WE 500

* timing control
xtiming CLK EN WE RWL SAE PCH_B WLEN RWLEN RPCH_B WDEN ARM IDLE vdd 0 timing_control
cwire_wlen WLEN 0 3f
cwire_rwlen RWLEN 0 3f
cwire_pch PCH_B 0 13.5f
cwire_wden WDEN 0 10.4f

* read wordline from WLEN, one row of load
* The replica wordline's enable and gates with the array's own driver, so
* the row rises and falls as a decoded row does.
xwl_pre vdd vdd WP0_B WP1_B WP2_B WP_B vdd 0 WLEN predecoder
xwl_gate WP_B 0 0 WY vdd 0 row_gate
xwl_dummy0 WP_B vdd 0 WD0 vdd 0 row_gate
xwl_dummy1 WP_B vdd 0 WD1 vdd 0 row_gate
xwl_dummy2 WP_B vdd 0 WD2 vdd 0 row_gate
cwire_wp WP_B 0 5.2f
xwl_driver WY WL vdd 0 wordline_driver
xwl_load WL 0 wordline_load
xwl_extra0 vdd vdd WL vdd 0 bitcell
xwl_extra1 vdd vdd WL vdd 0 bitcell
cwire_wl WL 0 10.4f

* two columns of one bit, read in row 0
xc0_0 BL0 BLB0 WL vdd 0 bitcell
xc0_1 BL0 BLB0 0 vdd 0 bitcell
xc0_2 BL0 BLB0 0 vdd 0 bitcell
xc0_3 BL0 BLB0 0 vdd 0 bitcell
xc0_4 BL0 BLB0 0 vdd 0 bitcell
xc0_5 BL0 BLB0 0 vdd 0 bitcell
xc0_6 BL0 BLB0 0 vdd 0 bitcell
xc0_7 BL0 BLB0 0 vdd 0 bitcell
xc0_8 BL0 BLB0 0 vdd 0 bitcell
xc0_9 BL0 BLB0 0 vdd 0 bitcell
xc0_10 BL0 BLB0 0 vdd 0 bitcell
xc0_11 BL0 BLB0 0 vdd 0 bitcell
xc0_12 BL0 BLB0 0 vdd 0 bitcell
xc0_13 BL0 BLB0 0 vdd 0 bitcell
xc0_14 BL0 BLB0 0 vdd 0 bitcell
xc0_15 BL0 BLB0 0 vdd 0 bitcell
cbl0 BL0 0 3.5f
cblb0 BLB0 0 3.5f

xc1_0 BL1 BLB1 WL vdd 0 bitcell
xc1_1 BL1 BLB1 0 vdd 0 bitcell
xc1_2 BL1 BLB1 0 vdd 0 bitcell
xc1_3 BL1 BLB1 0 vdd 0 bitcell
xc1_4 BL1 BLB1 0 vdd 0 bitcell
xc1_5 BL1 BLB1 0 vdd 0 bitcell
xc1_6 BL1 BLB1 0 vdd 0 bitcell
xc1_7 BL1 BLB1 0 vdd 0 bitcell
xc1_8 BL1 BLB1 0 vdd 0 bitcell
xc1_9 BL1 BLB1 0 vdd 0 bitcell
xc1_10 BL1 BLB1 0 vdd 0 bitcell
xc1_11 BL1 BLB1 0 vdd 0 bitcell
xc1_12 BL1 BLB1 0 vdd 0 bitcell
xc1_13 BL1 BLB1 0 vdd 0 bitcell
xc1_14 BL1 BLB1 0 vdd 0 bitcell
xc1_15 BL1 BLB1 0 vdd 0 bitcell
cbl1 BL1 0 3.5f
cblb1 BLB1 0 3.5f

* column periphery of the bit, and the other columns' precharge on PCH_B
xpre0 BL0 BLB0 PCH_B vdd precharge
xpre1 BL1 BLB1 PCH_B vdd precharge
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
ra0 a0_drive A0 500
xmux BL0 BLB0 BL1 BLB1 DL DLB A0 vdd 0 column_mux
xwrite 0 0 DL DLB vdd 0 write_driver
cdl DL 0 1.5f
cdlb DLB 0 1.5f
xsa DL DLB SAE Q vdd 0 sense_amp
cq Q 0 10f

* generator at the trimmed code, with the other seven amplifiers on SAE
xrwl_path RWLEN DET RWL vdd 0 replica_wordline
cwire_rwl RWL 0 10.4f
xgen RWL RPCH_B TRIM0 TRIM1 TRIM2 ARM SAE RBLM DET vdd 0 replica_column
cwire_arm ARM 0 13.5f
cwire_rpch RPCH_B 0 13.5f
cwire_sae SAE 0 13.5f
vdlb dlb_drive 0 {vdd-0.1}
rdlb dlb_drive dlb_load 500
xsa_load1 vdd dlb_load SAE q_load1 vdd 0 sense_amp
xsa_load2 vdd dlb_load SAE q_load2 vdd 0 sense_amp
xsa_load3 vdd dlb_load SAE q_load3 vdd 0 sense_amp
xsa_load4 vdd dlb_load SAE q_load4 vdd 0 sense_amp
xsa_load5 vdd dlb_load SAE q_load5 vdd 0 sense_amp
xsa_load6 vdd dlb_load SAE q_load6 vdd 0 sense_amp
xsa_load7 vdd dlb_load SAE q_load7 vdd 0 sense_amp

* stored data, a checkerboard in each column
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc0_1.q)=0 v(xc0_1.qb)={vdd} v(xc0_2.q)={vdd} v(xc0_2.qb)=0 v(xc0_3.q)=0 v(xc0_3.qb)={vdd}
.ic v(xc0_4.q)={vdd} v(xc0_4.qb)=0 v(xc0_5.q)=0 v(xc0_5.qb)={vdd} v(xc0_6.q)={vdd} v(xc0_6.qb)=0 v(xc0_7.q)=0 v(xc0_7.qb)={vdd}
.ic v(xc0_8.q)={vdd} v(xc0_8.qb)=0 v(xc0_9.q)=0 v(xc0_9.qb)={vdd} v(xc0_10.q)={vdd} v(xc0_10.qb)=0 v(xc0_11.q)=0 v(xc0_11.qb)={vdd}
.ic v(xc0_12.q)={vdd} v(xc0_12.qb)=0 v(xc0_13.q)=0 v(xc0_13.qb)={vdd} v(xc0_14.q)={vdd} v(xc0_14.qb)=0 v(xc0_15.q)=0 v(xc0_15.qb)={vdd}
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd} v(xc1_1.q)={vdd} v(xc1_1.qb)=0 v(xc1_2.q)=0 v(xc1_2.qb)={vdd} v(xc1_3.q)={vdd} v(xc1_3.qb)=0
.ic v(xc1_4.q)=0 v(xc1_4.qb)={vdd} v(xc1_5.q)={vdd} v(xc1_5.qb)=0 v(xc1_6.q)=0 v(xc1_6.qb)={vdd} v(xc1_7.q)={vdd} v(xc1_7.qb)=0
.ic v(xc1_8.q)=0 v(xc1_8.qb)={vdd} v(xc1_9.q)={vdd} v(xc1_9.qb)=0 v(xc1_10.q)=0 v(xc1_10.qb)={vdd} v(xc1_11.q)={vdd} v(xc1_11.qb)=0
.ic v(xc1_12.q)=0 v(xc1_12.qb)={vdd} v(xc1_13.q)={vdd} v(xc1_13.qb)=0 v(xc1_14.q)=0 v(xc1_14.qb)={vdd} v(xc1_15.q)={vdd} v(xc1_15.qb)=0
.ic v(xwl_extra0.q)={vdd} v(xwl_extra0.qb)=0 v(xwl_extra1.q)=0 v(xwl_extra1.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(wl) v(rwl) v(sae) v(dl) v(dlb) v(q)
tran 5p 23.5n
wrdata model_sense.txt v(vdd) v(wl) v(rwl) v(sae) v(dl) v(dlb) v(q)
.endc
.end
