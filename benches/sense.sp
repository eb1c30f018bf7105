* Bitline split and SAE delay against the reference generator

* One bit's two columns, both generators and one amplifier at the trimmed
* code, in four accesses as the macro makes them: a write of row A, a read
* of row B (a newly selected row, after a write), a read of row A (a newly
* selected row, after a read, opposite data) and a read of row A again.
* Rows A and B sit in different groups of four, so the high predecoded lines
* switch between them. Figures:
* - sae_delay_ps: RWL rising through 50 % to SAE rising through 50 %, in
*   the first read
* - sae_delay_reference_ps: the same from RWL_REF to SAE_REF, same read
* - reference_offset_pct: the reference's delay less the shipped one, in
*   percent of the shipped one
* - split_mv: the least right-way DL - DLB at SAE's rise over the three reads
* - for each read (after_write, new, repeat): split_*_mv at SAE's rise,
*   wl_peak_*_pct, the wordline's peak in percent of VDD, wordline_end_*_ps,
*   RWL's rise to the wordline's fall through 50 %, and split_fall_*_mv at
*   that fall
* - write_wordline_ps: the write's wordline width at 50 %, which no END cuts

.param corner_index=0
.include trim/codes.spice

* Trim code, the corner's own unless given
.param code={trim_code}
.param code_bit0={code - 2*floor(code/2)}
.param code_bit1={floor(code/2) - 2*floor(code/4)}
.param code_bit2={floor(code/4) - 2*floor(code/8)}
.include spice/replica_wordline.spice
.include spice/replica_column.spice
.include benches/reference_cell.spice
.include benches/reference_replica.spice
.include benches/sae_load.spice

* Reference fixed load, MIM side in um
* It makes the reference's mean SAE delay without mismatch equal to the
* shipped one within 1 % at tt at the trimmed code.
.param reference_fixed_w=3.7

* Supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* Access timing
* The write starts at 0 and the reads at 2.6, 6.8 and 11.0 ns. Each access
* starts with PCH_B, then the enable requests and the read phase. WLEN and
* RWLEN fall at SAE as in the timing control, and PCH_B falls when CLK
* would. A read holds its requests 2.2 ns, past SAE at ss, and 1.6 ns of
* precharge follows. The reference generator reads in the first read only,
* where both SAE delays are taken.
vpch PCH_SRC 0 pwl 0 0 0.10n 0 0.20n {vdd} 1.00n {vdd} 1.10n 0 2.70n 0 2.80n {vdd} 5.10n {vdd} 5.20n 0 6.90n 0 7.00n {vdd} 9.30n {vdd} 9.40n 0 11.10n 0 11.20n {vdd}
vwreq WREQ_SRC 0 pwl 0 {vdd} 0.20n {vdd} 0.30n 0 0.90n 0 1.00n {vdd} 2.80n {vdd} 2.90n 0 5.00n 0 5.10n {vdd} 7.00n {vdd} 7.10n 0 9.20n 0 9.30n {vdd} 11.20n {vdd} 11.30n 0 13.40n 0 13.50n {vdd}
vrreq RREQ_SRC 0 pwl 0 {vdd} 2.80n {vdd} 2.90n 0 5.00n 0 5.10n {vdd} 7.00n {vdd} 7.10n 0 9.20n 0 9.30n {vdd} 11.20n {vdd} 11.30n 0 13.40n 0 13.50n {vdd}
vrefreq REFREQ_SRC 0 pwl 0 {vdd} 2.80n {vdd} 2.90n 0 5.00n 0 5.10n {vdd}
vread READ_SRC 0 pwl 0 0 2.80n 0 2.90n {vdd} 5.10n {vdd} 5.20n 0 7.00n 0 7.10n {vdd} 9.30n {vdd} 9.40n 0 11.20n 0 11.30n {vdd}
vwden WDEN_SRC 0 pwl 0 0 0.20n 0 0.30n {vdd} 0.90n {vdd} 1.00n 0
va3 A3_SRC 0 pwl 0 0 2.60n 0 2.70n {vdd} 6.80n {vdd} 6.90n 0
va0 A0_SRC 0 0
vdata DATA_SRC 0 {vdd}
vtrim0 TRIM0_SRC 0 {vdd*code_bit0}
vtrim1 TRIM1_SRC 0 {vdd*code_bit1}
vtrim2 TRIM2_SRC 0 {vdd*code_bit2}

* Enables, ended by SAE as in the timing control
rwreq WREQ_SRC wreq_b 500
rrreq RREQ_SRC rreq_b 500
xwlenend wreq_b SAE VSS VSS VDD VDD wlen sky130_fd_sc_hd__nor2_2
xrwlenend rreq_b SAE VSS VSS VDD VDD rwlen sky130_fd_sc_hd__nor2_2
cwire_wlen wlen VSS 3f
cwire_rwlen rwlen VSS 3f

* Arm latch of the timing control, set by RWL and held until the read ends
rread READ_SRC read 500
xarmset RWL read VSS VSS VDD VDD arm_set_b sky130_fd_sc_hd__nand2_1
xarmhold arm read VSS VSS VDD VDD arm_hold_b sky130_fd_sc_hd__nand2_1
xarm arm_set_b arm_hold_b VSS VSS VDD VDD arm sky130_fd_sc_hd__nand2_2
cwire_arm arm VSS 13.5f

* Predecoders
* Rows A and B share a low predecoded line and differ in A3, so each read
* of a newly selected row switches PH0_B and PH1_B.
ra3 A3_SRC a3 500
xlow VDD VDD WP0_B WP1_B WP2_B WP_B VDD VSS wlen predecoder
xhigh a3 VSS PH0_B PH1_B PH2_B PH3_B VDD VSS VDD predecoder
cwire_wp WP_B VSS 5.2f
cwire_ph0 PH0_B VSS 5.2f
cwire_ph1 PH1_B VSS 5.2f
cwire_ph2 PH2_B VSS 5.2f
cwire_ph3 PH3_B VSS 5.2f

* Row gates of the two groups, and the two others on the low line
xgate_a WP_B PH0_B END0 YA VDD VSS row_gate
xgate_a1 VDD PH0_B END0 YA1 VDD VSS row_gate
xgate_a2 VDD PH0_B END0 YA2 VDD VSS row_gate
xgate_a3 VDD PH0_B END0 YA3 VDD VSS row_gate
xgate_b WP_B PH1_B END1 YB VDD VSS row_gate
xgate_b1 VDD PH1_B END1 YB1 VDD VSS row_gate
xgate_b2 VDD PH1_B END1 YB2 VDD VSS row_gate
xgate_b3 VDD PH1_B END1 YB3 VDD VSS row_gate
xgate_2 WP_B PH2_B VSS Y2 VDD VSS row_gate
xgate_3 WP_B PH3_B VSS Y3 VDD VSS row_gate

* Wordline end of the two groups
* The other three wordlines of each group stay low. The end cells of the
* two other groups load IDLE as in the decoder.
xenable rwlen arm IDLE VDD VSS wordline_end_enable
xend0 WLA VSS VSS VSS PH0_B IDLE END0 VDD VSS wordline_end
xend1 WLB VSS VSS VSS PH1_B IDLE END1 VDD VSS wordline_end
xend2 VSS VSS VSS VSS PH2_B IDLE END2 VDD VSS wordline_end
xend3 VSS VSS VSS VSS PH3_B IDLE END3 VDD VSS wordline_end
cwire_end0 END0 VSS 2.4f
cwire_end1 END1 VSS 2.4f
cwire_idle IDLE VSS 2.4f

* Wordlines A and B, one row of load each
xdriver_a YA WLA VDD VSS wordline_driver
xload_a WLA VSS wordline_load
xextra_a0 VDD VDD WLA VDD VSS bitcell
xextra_a1 VDD VDD WLA VDD VSS bitcell
cwire_wla WLA VSS 10.4f
xdriver_b YB WLB VDD VSS wordline_driver
xload_b WLB VSS wordline_load
xextra_b0 VDD VDD WLB VDD VSS bitcell
xextra_b1 VDD VDD WLB VDD VSS bitcell
cwire_wlb WLB VSS 10.4f

* Two columns of one bit, rows A and B are rows 0 and 1
xc0_0 BL0 BLB0 WLA VDD VSS bitcell
xc0_1 BL0 BLB0 WLB VDD VSS bitcell
xc0_2 BL0 BLB0 VSS VDD VSS bitcell
xc0_3 BL0 BLB0 VSS VDD VSS bitcell
xc0_4 BL0 BLB0 VSS VDD VSS bitcell
xc0_5 BL0 BLB0 VSS VDD VSS bitcell
xc0_6 BL0 BLB0 VSS VDD VSS bitcell
xc0_7 BL0 BLB0 VSS VDD VSS bitcell
xc0_8 BL0 BLB0 VSS VDD VSS bitcell
xc0_9 BL0 BLB0 VSS VDD VSS bitcell
xc0_10 BL0 BLB0 VSS VDD VSS bitcell
xc0_11 BL0 BLB0 VSS VDD VSS bitcell
xc0_12 BL0 BLB0 VSS VDD VSS bitcell
xc0_13 BL0 BLB0 VSS VDD VSS bitcell
xc0_14 BL0 BLB0 VSS VDD VSS bitcell
xc0_15 BL0 BLB0 VSS VDD VSS bitcell
cwire_bl0 BL0 VSS 3.5f
cwire_blb0 BLB0 VSS 3.5f

xc1_0 BL1 BLB1 WLA VDD VSS bitcell
xc1_1 BL1 BLB1 WLB VDD VSS bitcell
xc1_2 BL1 BLB1 VSS VDD VSS bitcell
xc1_3 BL1 BLB1 VSS VDD VSS bitcell
xc1_4 BL1 BLB1 VSS VDD VSS bitcell
xc1_5 BL1 BLB1 VSS VDD VSS bitcell
xc1_6 BL1 BLB1 VSS VDD VSS bitcell
xc1_7 BL1 BLB1 VSS VDD VSS bitcell
xc1_8 BL1 BLB1 VSS VDD VSS bitcell
xc1_9 BL1 BLB1 VSS VDD VSS bitcell
xc1_10 BL1 BLB1 VSS VDD VSS bitcell
xc1_11 BL1 BLB1 VSS VDD VSS bitcell
xc1_12 BL1 BLB1 VSS VDD VSS bitcell
xc1_13 BL1 BLB1 VSS VDD VSS bitcell
xc1_14 BL1 BLB1 VSS VDD VSS bitcell
xc1_15 BL1 BLB1 VSS VDD VSS bitcell
cwire_bl1 BL1 VSS 3.5f
cwire_blb1 BLB1 VSS 3.5f

* Column periphery of the bit
rpch PCH_SRC pch_b 500
xpre0 BL0 BLB0 pch_b VDD precharge
xpre1 BL1 BLB1 pch_b VDD precharge
ra0 A0_SRC a0 500
xmux BL0 BLB0 BL1 BLB1 DL DLB a0 VDD VSS column_mux
rdata DATA_SRC data 500
rwden WDEN_SRC wden 500
xwrite data wden DL DLB VDD VSS write_driver
cwire_dl DL VSS 1.5f
cwire_dlb DLB VSS 1.5f
xsa DL DLB SAE Q VDD VSS sense_amp
cq Q VSS 10f

* Shipped generator
xrwl_path rwlen DET RWL VDD VSS replica_wordline
cwire_rwl RWL VSS 10.4f
* The replica precharge is off through the read phase; the timing control
* turns it on at SAE, earlier than here.
rrpch READ_SRC rpch_b 500
rtrim0 TRIM0_SRC trim0 500
rtrim1 TRIM1_SRC trim1 500
rtrim2 TRIM2_SRC trim2 500
xgen RWL rpch_b trim0 trim1 trim2 arm SAE RBLM DET VDD VSS replica_column
cwire_sae SAE VSS 13.5f
xsa_load1 SAE VDD VSS sae_load
xsa_load2 SAE VDD VSS sae_load
xsa_load3 SAE VDD VSS sae_load
xsa_load4 SAE VDD VSS sae_load
xsa_load5 SAE VDD VSS sae_load
xsa_load6 SAE VDD VSS sae_load
xsa_load7 SAE VDD VSS sae_load

* Reference generator, same drive and SAE load
rrefreq REFREQ_SRC refreq_b 500
xrwlenend_ref refreq_b SAE_REF VSS VSS VDD VDD rwlen_ref sky130_fd_sc_hd__nor2_2
cwire_rwlen_ref rwlen_ref VSS 3f
xref_path rwlen_ref DET_REF RWL_REF VDD VSS replica_wordline
cwire_rwl_ref RWL_REF VSS 10.4f
rrpch_ref READ_SRC rpch_b_ref 500
xarmset_ref RWL_REF read VSS VSS VDD VDD arm_set_b_ref sky130_fd_sc_hd__nand2_1
xarmhold_ref arm_ref read VSS VSS VDD VDD arm_hold_b_ref sky130_fd_sc_hd__nand2_1
xarm_ref arm_set_b_ref arm_hold_b_ref VSS VSS VDD VDD arm_ref sky130_fd_sc_hd__nand2_2
cwire_arm_ref arm_ref VSS 13.5f
rtrim0_ref TRIM0_SRC trim0_ref 500
rtrim1_ref TRIM1_SRC trim1_ref 500
rtrim2_ref TRIM2_SRC trim2_ref 500
xref RWL_REF rpch_b_ref trim0_ref trim1_ref trim2_ref arm_ref SAE_REF RBL_REF DET_REF VDD VSS reference_replica
cwire_sae_ref SAE_REF VSS 13.5f
xsa_ref0 SAE_REF VDD VSS sae_load
xsa_ref1 SAE_REF VDD VSS sae_load
xsa_ref2 SAE_REF VDD VSS sae_load
xsa_ref3 SAE_REF VDD VSS sae_load
xsa_ref4 SAE_REF VDD VSS sae_load
xsa_ref5 SAE_REF VDD VSS sae_load
xsa_ref6 SAE_REF VDD VSS sae_load
xsa_ref7 SAE_REF VDD VSS sae_load

* Stored data
* Row A holds a 1 in column 0 and row B a 0, so the two reads split DL and
* DLB opposite ways. The rest is a checkerboard, so no cell starts at its
* metastable point. The dummies of both generators are
* replica cells, held by construction.
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc0_1.q)=0 v(xc0_1.qb)={vdd} v(xc0_2.q)={vdd} v(xc0_2.qb)=0 v(xc0_3.q)=0 v(xc0_3.qb)={vdd} v(xc0_4.q)={vdd} v(xc0_4.qb)=0 v(xc0_5.q)=0 v(xc0_5.qb)={vdd} v(xc0_6.q)={vdd} v(xc0_6.qb)=0 v(xc0_7.q)=0 v(xc0_7.qb)={vdd}
.ic v(xc0_8.q)={vdd} v(xc0_8.qb)=0 v(xc0_9.q)=0 v(xc0_9.qb)={vdd} v(xc0_10.q)={vdd} v(xc0_10.qb)=0 v(xc0_11.q)=0 v(xc0_11.qb)={vdd} v(xc0_12.q)={vdd} v(xc0_12.qb)=0 v(xc0_13.q)=0 v(xc0_13.qb)={vdd} v(xc0_14.q)={vdd} v(xc0_14.qb)=0 v(xc0_15.q)=0 v(xc0_15.qb)={vdd}
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd} v(xc1_1.q)={vdd} v(xc1_1.qb)=0 v(xc1_2.q)=0 v(xc1_2.qb)={vdd} v(xc1_3.q)={vdd} v(xc1_3.qb)=0 v(xc1_4.q)=0 v(xc1_4.qb)={vdd} v(xc1_5.q)={vdd} v(xc1_5.qb)=0 v(xc1_6.q)=0 v(xc1_6.qb)={vdd} v(xc1_7.q)={vdd} v(xc1_7.qb)=0
.ic v(xc1_8.q)=0 v(xc1_8.qb)={vdd} v(xc1_9.q)={vdd} v(xc1_9.qb)=0 v(xc1_10.q)=0 v(xc1_10.qb)={vdd} v(xc1_11.q)={vdd} v(xc1_11.qb)=0 v(xc1_12.q)=0 v(xc1_12.qb)={vdd} v(xc1_13.q)={vdd} v(xc1_13.qb)=0 v(xc1_14.q)=0 v(xc1_14.qb)={vdd} v(xc1_15.q)={vdd} v(xc1_15.qb)=0
.ic v(xextra_a0.q)={vdd} v(xextra_a0.qb)=0 v(xextra_a1.q)=0 v(xextra_a1.qb)={vdd}
.ic v(xextra_b0.q)=0 v(xextra_b0.qb)={vdd} v(xextra_b1.q)={vdd} v(xextra_b1.qb)=0

* Operating point guess for the amplifiers' inner nodes
* With SAE low the tail is off and PL, PR and TAIL sit near VDD - Vt, held
* only by subthreshold current. Without a guess Newton fails from 0 V and
* ngspice falls back to gmin stepping, which took half of each run. The
* guess holds no node: at tt the figures moved by less than 0.01 mV and
* 0.01 ps against the run without it.
.nodeset v(xsa.pl)={vdd-0.5} v(xsa.pr)={vdd-0.5} v(xsa.tail)={vdd-0.5}

* SAE delays in the first read, RWL 50 % rise to SAE 50 % rise
.meas tran delay trig v(RWL) val='vdd/2' rise=1 targ v(SAE) val='vdd/2' rise=1
.meas tran delay_reference trig v(RWL_REF) val='vdd/2' rise=1 targ v(SAE_REF) val='vdd/2' rise=1
.meas tran sae_delay_ps param='1e12*delay'
.meas tran sae_delay_reference_ps param='1e12*delay_reference'
.meas tran reference_offset_pct param='100*(delay_reference - delay)/delay'

* Split at the amplifier input when SAE crosses 50 %, right way positive
* Row B holds a 0, row A a 1.
.meas tran dl_after_write find v(DL) when v(SAE)='vdd/2' rise=1
.meas tran dlb_after_write find v(DLB) when v(SAE)='vdd/2' rise=1
.meas tran dl_new find v(DL) when v(SAE)='vdd/2' rise=2
.meas tran dlb_new find v(DLB) when v(SAE)='vdd/2' rise=2
.meas tran dl_repeat find v(DL) when v(SAE)='vdd/2' rise=3
.meas tran dlb_repeat find v(DLB) when v(SAE)='vdd/2' rise=3
.meas tran split_after_write_mv param='1000*(dlb_after_write - dl_after_write)'
.meas tran split_new_mv param='1000*(dl_new - dlb_new)'
.meas tran split_repeat_mv param='1000*(dl_repeat - dlb_repeat)'
.meas tran split_mv param='min(split_after_write_mv, min(split_new_mv, split_repeat_mv))'

* Wordline peaks, in percent of VDD
.meas tran peak_after_write max v(WLB) from=2.6n to=6.8n
.meas tran peak_new max v(WLA) from=6.8n to=11n
.meas tran peak_repeat max v(WLA) from=11n
.meas tran wl_peak_after_write_pct param='100*peak_after_write/vdd'
.meas tran wl_peak_new_pct param='100*peak_new/vdd'
.meas tran wl_peak_repeat_pct param='100*peak_repeat/vdd'

* Wordline ends against RWL, and the split there
.meas tran end_after_write trig v(RWL) val='vdd/2' rise=1 targ v(WLB) val='vdd/2' fall=1
.meas tran end_new trig v(RWL) val='vdd/2' rise=2 targ v(WLA) val='vdd/2' fall=2
.meas tran end_repeat trig v(RWL) val='vdd/2' rise=3 targ v(WLA) val='vdd/2' fall=3
.meas tran wordline_end_after_write_ps param='1e12*end_after_write'
.meas tran wordline_end_new_ps param='1e12*end_new'
.meas tran wordline_end_repeat_ps param='1e12*end_repeat'
.meas tran dl_fall_after_write find v(DL) when v(WLB)='vdd/2' fall=1
.meas tran dlb_fall_after_write find v(DLB) when v(WLB)='vdd/2' fall=1
.meas tran dl_fall_new find v(DL) when v(WLA)='vdd/2' fall=2
.meas tran dlb_fall_new find v(DLB) when v(WLA)='vdd/2' fall=2
.meas tran dl_fall_repeat find v(DL) when v(WLA)='vdd/2' fall=3
.meas tran dlb_fall_repeat find v(DLB) when v(WLA)='vdd/2' fall=3
.meas tran split_fall_after_write_mv param='1000*(dlb_fall_after_write - dl_fall_after_write)'
.meas tran split_fall_new_mv param='1000*(dl_fall_new - dlb_fall_new)'
.meas tran split_fall_repeat_mv param='1000*(dl_fall_repeat - dlb_fall_repeat)'

* Write wordline, held until the write ends
.meas tran write_wordline trig v(WLA) val='vdd/2' rise=1 targ v(WLA) val='vdd/2' fall=1
.meas tran write_wordline_ps param='1e12*write_wordline'

* Run to the last read's SAE, longer at the slower codes
* A 15 ps step limit keeps the figures within 1 ps and 4 mV of a 10 ps limit
* at tt and takes a third less CPU, most of it in the precharge between
* accesses.
.tran 15p {13.05n + 0.15n*code}
.save v(RWL) v(WLA) v(WLB) v(SAE) v(RWL_REF) v(SAE_REF) v(DL) v(DLB)

.control
set num_threads=1
.endc

.end
