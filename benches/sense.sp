* Bitline split and SAE delay against the reference generator

* One bit's two columns read a 1 at the trimmed code, while the shipped
* generator and the single replica bitline reference run side by side from
* the same wordline enable. Figures:
* - sae_delay_ps: RWL rising through 50 % to SAE rising through 50 %
* - sae_delay_reference_ps: the same from RWL_REF to SAE_REF
* - reference_offset_pct: the reference's delay less the shipped one, in
*   percent of the shipped one
* - split_mv: DL - DLB at the amplifier input when SAE rises through 50 %
* - wordline_end_ps: RWL rising through 50 % to the read wordline falling
*   through 50 %
* - split_fall_mv: DL - DLB when the read wordline falls through 50 %
* - fall_to_sae_ps: the read wordline's fall to SAE rising, positive when
*   the wordline ends first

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

* Reference fixed load, MIM side in um
* It makes the reference's mean SAE delay without mismatch equal to the
* shipped one within 1 % at tt at the trimmed code.
.param reference_fixed_w=3.4

* Supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* Read timing
* PCH_B and RPCH_B rise first, then WLEN, RWLEN and the read phase rise
* together. Each detector ends its own replica wordline, and the wordline
* end of the decoder ends the read wordline through its row gate.
vpch PCH_SRC 0 pwl 0 0 0.1n 0 0.2n {vdd}
vwlen WLEN_SRC 0 pwl 0 0 0.2n 0 0.3n {vdd} 3.2n {vdd} 3.3n 0
vread READ_SRC 0 pwl 0 0 0.2n 0 0.3n {vdd}
va0 A0_SRC 0 0
vdlb DLB_SRC 0 {vdd-0.1}
vtrim0 TRIM0_SRC 0 {vdd*code_bit0}
vtrim1 TRIM1_SRC 0 {vdd*code_bit1}
vtrim2 TRIM2_SRC 0 {vdd*code_bit2}

* Arm latch of the timing control, set by RWL and held until the read ends
rread READ_SRC read 500
xarmset RWL read VSS VSS VDD VDD arm_set_b sky130_fd_sc_hd__nand2_1
xarmhold arm read VSS VSS VDD VDD arm_hold_b sky130_fd_sc_hd__nand2_1
xarm arm_set_b arm_hold_b VSS VSS VDD VDD arm sky130_fd_sc_hd__nand2_2
cwire_arm arm VSS 13.5f

* Read row wordline, one row of load
* The enable gate, the row gate and the wordline end are those of the
* decoder. The row's END also loads the three other row gates of its high
* predecoded line, as in the decoder.
rwlen WLEN_SRC wlen 500
xwl_pre VDD VDD WP0_B WP1_B WP2_B WP_B VDD VSS wlen predecoder
xend rwlen arm VSS END VDD END1 VDD END2 VDD END3 VDD VSS wordline_end
xwl_gate WP_B VSS END WY VDD VSS row_gate
xwl_dummy0 WP_B VDD VSS WYD0 VDD VSS row_gate
xwl_dummy1 WP_B VDD VSS WYD1 VDD VSS row_gate
xwl_dummy2 WP_B VDD VSS WYD2 VDD VSS row_gate
cwire_wp WP_B VSS 5.2f
xrow1 VDD VSS END Y1 VDD VSS row_gate
xrow2 VDD VSS END Y2 VDD VSS row_gate
xrow3 VDD VSS END Y3 VDD VSS row_gate
cwire_end END VSS 2.4f
xwl_driver WY WL VDD VSS wordline_driver
xwl_load WL VSS wordline_load
xwl_extra0 VDD VDD WL VDD VSS bitcell
xwl_extra1 VDD VDD WL VDD VSS bitcell
cwire_wl WL VSS 10.4f

* Two columns of one bit, the read cell is row 0 of column 0
xc0_0 BL0 BLB0 WL VDD VSS bitcell
xc0_1 BL0 BLB0 VSS VDD VSS bitcell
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

xc1_0 BL1 BLB1 WL VDD VSS bitcell
xc1_1 BL1 BLB1 VSS VDD VSS bitcell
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
xwrite VSS VSS DL DLB VDD VSS write_driver
cwire_dl DL VSS 1.5f
cwire_dlb DLB VSS 1.5f
xsa DL DLB SAE Q VDD VSS sense_amp
cq Q VSS 10f

* Shipped generator
rrwlen WLEN_SRC rwlen 500
xrwl_path rwlen DET RWL VDD VSS replica_wordline
cwire_rwl RWL VSS 10.4f
rrpch PCH_SRC rpch_b 500
rtrim0 TRIM0_SRC trim0 500
rtrim1 TRIM1_SRC trim1 500
rtrim2 TRIM2_SRC trim2 500
xgen RWL rpch_b trim0 trim1 trim2 arm SAE RBLM DET VDD VSS replica_column
cwire_sae SAE VSS 13.5f
rdlb DLB_SRC dlb_load 500
xsa_load1 VDD dlb_load SAE q_load1 VDD VSS sense_amp
xsa_load2 VDD dlb_load SAE q_load2 VDD VSS sense_amp
xsa_load3 VDD dlb_load SAE q_load3 VDD VSS sense_amp
xsa_load4 VDD dlb_load SAE q_load4 VDD VSS sense_amp
xsa_load5 VDD dlb_load SAE q_load5 VDD VSS sense_amp
xsa_load6 VDD dlb_load SAE q_load6 VDD VSS sense_amp
xsa_load7 VDD dlb_load SAE q_load7 VDD VSS sense_amp

* Reference generator, same drive and SAE load
rrwlen_ref WLEN_SRC rwlen_ref 500
xref_path rwlen_ref DET_REF RWL_REF VDD VSS replica_wordline
cwire_rwl_ref RWL_REF VSS 10.4f
rrpch_ref PCH_SRC rpch_b_ref 500
xarmset_ref RWL_REF read VSS VSS VDD VDD arm_set_b_ref sky130_fd_sc_hd__nand2_1
xarmhold_ref arm_ref read VSS VSS VDD VDD arm_hold_b_ref sky130_fd_sc_hd__nand2_1
xarm_ref arm_set_b_ref arm_hold_b_ref VSS VSS VDD VDD arm_ref sky130_fd_sc_hd__nand2_2
cwire_arm_ref arm_ref VSS 13.5f
rtrim0_ref TRIM0_SRC trim0_ref 500
rtrim1_ref TRIM1_SRC trim1_ref 500
rtrim2_ref TRIM2_SRC trim2_ref 500
xref RWL_REF rpch_b_ref trim0_ref trim1_ref trim2_ref arm_ref SAE_REF RBL_REF DET_REF VDD VSS reference_replica
cwire_sae_ref SAE_REF VSS 13.5f
rdlb_ref DLB_SRC dlb_load_ref 500
xsa_ref0 VDD dlb_load_ref SAE_REF q_ref0 VDD VSS sense_amp
xsa_ref1 VDD dlb_load_ref SAE_REF q_ref1 VDD VSS sense_amp
xsa_ref2 VDD dlb_load_ref SAE_REF q_ref2 VDD VSS sense_amp
xsa_ref3 VDD dlb_load_ref SAE_REF q_ref3 VDD VSS sense_amp
xsa_ref4 VDD dlb_load_ref SAE_REF q_ref4 VDD VSS sense_amp
xsa_ref5 VDD dlb_load_ref SAE_REF q_ref5 VDD VSS sense_amp
xsa_ref6 VDD dlb_load_ref SAE_REF q_ref6 VDD VSS sense_amp
xsa_ref7 VDD dlb_load_ref SAE_REF q_ref7 VDD VSS sense_amp

* Stored data
* Column 0 row 0 holds a 1 (Q high), so BLB0 falls and DL - DLB is
* positive for a right-way split. The rest is a checkerboard, so no cell
* starts at its metastable point. The dummies of both generators are
* replica cells, held by construction.
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc0_1.q)=0 v(xc0_1.qb)={vdd} v(xc0_2.q)={vdd} v(xc0_2.qb)=0 v(xc0_3.q)=0 v(xc0_3.qb)={vdd} v(xc0_4.q)={vdd} v(xc0_4.qb)=0 v(xc0_5.q)=0 v(xc0_5.qb)={vdd} v(xc0_6.q)={vdd} v(xc0_6.qb)=0 v(xc0_7.q)=0 v(xc0_7.qb)={vdd}
.ic v(xc0_8.q)={vdd} v(xc0_8.qb)=0 v(xc0_9.q)=0 v(xc0_9.qb)={vdd} v(xc0_10.q)={vdd} v(xc0_10.qb)=0 v(xc0_11.q)=0 v(xc0_11.qb)={vdd} v(xc0_12.q)={vdd} v(xc0_12.qb)=0 v(xc0_13.q)=0 v(xc0_13.qb)={vdd} v(xc0_14.q)={vdd} v(xc0_14.qb)=0 v(xc0_15.q)=0 v(xc0_15.qb)={vdd}
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd} v(xc1_1.q)={vdd} v(xc1_1.qb)=0 v(xc1_2.q)=0 v(xc1_2.qb)={vdd} v(xc1_3.q)={vdd} v(xc1_3.qb)=0 v(xc1_4.q)=0 v(xc1_4.qb)={vdd} v(xc1_5.q)={vdd} v(xc1_5.qb)=0 v(xc1_6.q)=0 v(xc1_6.qb)={vdd} v(xc1_7.q)={vdd} v(xc1_7.qb)=0
.ic v(xc1_8.q)=0 v(xc1_8.qb)={vdd} v(xc1_9.q)={vdd} v(xc1_9.qb)=0 v(xc1_10.q)=0 v(xc1_10.qb)={vdd} v(xc1_11.q)={vdd} v(xc1_11.qb)=0 v(xc1_12.q)=0 v(xc1_12.qb)={vdd} v(xc1_13.q)={vdd} v(xc1_13.qb)=0 v(xc1_14.q)=0 v(xc1_14.qb)={vdd} v(xc1_15.q)={vdd} v(xc1_15.qb)=0
.ic v(xwl_extra0.q)={vdd} v(xwl_extra0.qb)=0 v(xwl_extra1.q)=0 v(xwl_extra1.qb)={vdd}

* Operating point guess for the amplifiers' inner nodes
* With SAE low the tail is off and PL, PR and TAIL sit near VDD - Vt, held
* only by subthreshold current. Without a guess Newton fails from 0 V and
* ngspice falls back to gmin stepping, which took half of each run. The
* guess holds no node: at tt the figures moved by less than 0.01 mV and
* 0.01 ps against the run without it.
.nodeset v(xsa.pl)={vdd-0.5} v(xsa.pr)={vdd-0.5} v(xsa.tail)={vdd-0.5}
.nodeset v(xsa_load1.pl)={vdd-0.5} v(xsa_load1.pr)={vdd-0.5} v(xsa_load1.tail)={vdd-0.5}
.nodeset v(xsa_load2.pl)={vdd-0.5} v(xsa_load2.pr)={vdd-0.5} v(xsa_load2.tail)={vdd-0.5}
.nodeset v(xsa_load3.pl)={vdd-0.5} v(xsa_load3.pr)={vdd-0.5} v(xsa_load3.tail)={vdd-0.5}
.nodeset v(xsa_load4.pl)={vdd-0.5} v(xsa_load4.pr)={vdd-0.5} v(xsa_load4.tail)={vdd-0.5}
.nodeset v(xsa_load5.pl)={vdd-0.5} v(xsa_load5.pr)={vdd-0.5} v(xsa_load5.tail)={vdd-0.5}
.nodeset v(xsa_load6.pl)={vdd-0.5} v(xsa_load6.pr)={vdd-0.5} v(xsa_load6.tail)={vdd-0.5}
.nodeset v(xsa_load7.pl)={vdd-0.5} v(xsa_load7.pr)={vdd-0.5} v(xsa_load7.tail)={vdd-0.5}
.nodeset v(xsa_ref0.pl)={vdd-0.5} v(xsa_ref0.pr)={vdd-0.5} v(xsa_ref0.tail)={vdd-0.5}
.nodeset v(xsa_ref1.pl)={vdd-0.5} v(xsa_ref1.pr)={vdd-0.5} v(xsa_ref1.tail)={vdd-0.5}
.nodeset v(xsa_ref2.pl)={vdd-0.5} v(xsa_ref2.pr)={vdd-0.5} v(xsa_ref2.tail)={vdd-0.5}
.nodeset v(xsa_ref3.pl)={vdd-0.5} v(xsa_ref3.pr)={vdd-0.5} v(xsa_ref3.tail)={vdd-0.5}
.nodeset v(xsa_ref4.pl)={vdd-0.5} v(xsa_ref4.pr)={vdd-0.5} v(xsa_ref4.tail)={vdd-0.5}
.nodeset v(xsa_ref5.pl)={vdd-0.5} v(xsa_ref5.pr)={vdd-0.5} v(xsa_ref5.tail)={vdd-0.5}
.nodeset v(xsa_ref6.pl)={vdd-0.5} v(xsa_ref6.pr)={vdd-0.5} v(xsa_ref6.tail)={vdd-0.5}
.nodeset v(xsa_ref7.pl)={vdd-0.5} v(xsa_ref7.pr)={vdd-0.5} v(xsa_ref7.tail)={vdd-0.5}

* SAE delays, RWL 50 % rise to SAE 50 % rise
.meas tran delay trig v(RWL) val='vdd/2' rise=1 targ v(SAE) val='vdd/2' rise=1
.meas tran delay_reference trig v(RWL_REF) val='vdd/2' rise=1 targ v(SAE_REF) val='vdd/2' rise=1
.meas tran sae_delay_ps param='1e12*delay'
.meas tran sae_delay_reference_ps param='1e12*delay_reference'
.meas tran reference_offset_pct param='100*(delay_reference - delay)/delay'

* Split at the amplifier input when SAE crosses 50 %
* The read cell holds a 1, so DL - DLB is taken as it is.
.meas tran dl_at_sae find v(DL) when v(SAE)='vdd/2' rise=1
.meas tran dlb_at_sae find v(DLB) when v(SAE)='vdd/2' rise=1
.meas tran split_mv param='1000*(dl_at_sae - dlb_at_sae)'

* Read wordline's end against RWL, and the split there
.meas tran wordline_end trig v(RWL) val='vdd/2' rise=1 targ v(WL) val='vdd/2' fall=1
.meas tran wordline_end_ps param='1e12*wordline_end'
.meas tran dl_at_fall find v(DL) when v(WL)='vdd/2' fall=1
.meas tran dlb_at_fall find v(DLB) when v(WL)='vdd/2' fall=1
.meas tran split_fall_mv param='1000*(dl_at_fall - dlb_at_fall)'
.meas tran fall_to_sae_ps param='1e12*(delay - wordline_end)'

* Run longer at the slower codes, for SAE at ss
.tran 5p {1.6n + 0.15n*code}
.save v(DET) v(DET_REF) v(RWL) v(WL) v(arm) v(SAE) v(RWL_REF) v(SAE_REF) v(DL) v(DLB) v(Q) v(RBLM) v(RBL_REF)

.control
set num_threads=1
.endc

.end
