Sense amplifier energy at a floating split

.param corner_index=0
.param width=50p
.param edge=100p

* Supplies
* The amplifier has its own source so that its energy is integrated alone.
vdd VDD 0 {vdd}
vamp VDDA 0 {vdd}
vss VSS 0 0

* Cycle timing
* PCH_B rises, row 0's wordline pulses for width, the lines float at the
* split that the read cell leaves, then SAE rises. SAE falls 2 ns later and
* PCH_B falls after it to restore.
vpch PCH_SRC 0 pwl 0 0 0.5n 0 0.6n {vdd} 4.2n {vdd} 4.3n 0
vwl WL_SRC 0 pwl 0 0 0.7n 0 {0.7n + edge} {vdd} {0.7n + edge + width} {vdd} {0.7n + 2*edge + width} 0
vsae SAE_SRC 0 pwl 0 0 2.0n 0 2.1n {vdd} 4.0n {vdd} 4.1n 0
va0 A0_SRC 0 0

* Read row, through the wordline driver
rwl WL_SRC wl_in 500
xwl wl_in WL VDD VSS wordline_driver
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

* Amplifier under test
rsae SAE_SRC SAE 500
xsa DL DLB SAE Q VDDA VSS sense_amp
vqload Q q_load 0
cq q_load VSS 10f

* Stored data and the previous read
* The cells hold a checkerboard. Q starts low, so the read of DL above DLB
* sets it and the SR latch and output buffer switch once in the cycle.
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc0_1.q)=0 v(xc0_1.qb)={vdd} v(xc0_2.q)={vdd} v(xc0_2.qb)=0 v(xc0_3.q)=0 v(xc0_3.qb)={vdd} v(xc0_4.q)={vdd} v(xc0_4.qb)=0 v(xc0_5.q)=0 v(xc0_5.qb)={vdd} v(xc0_6.q)={vdd} v(xc0_6.qb)=0 v(xc0_7.q)=0 v(xc0_7.qb)={vdd}
.ic v(xc0_8.q)={vdd} v(xc0_8.qb)=0 v(xc0_9.q)=0 v(xc0_9.qb)={vdd} v(xc0_10.q)={vdd} v(xc0_10.qb)=0 v(xc0_11.q)=0 v(xc0_11.qb)={vdd} v(xc0_12.q)={vdd} v(xc0_12.qb)=0 v(xc0_13.q)=0 v(xc0_13.qb)={vdd} v(xc0_14.q)={vdd} v(xc0_14.qb)=0 v(xc0_15.q)=0 v(xc0_15.qb)={vdd}
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd} v(xc1_1.q)={vdd} v(xc1_1.qb)=0 v(xc1_2.q)=0 v(xc1_2.qb)={vdd} v(xc1_3.q)={vdd} v(xc1_3.qb)=0 v(xc1_4.q)=0 v(xc1_4.qb)={vdd} v(xc1_5.q)={vdd} v(xc1_5.qb)=0 v(xc1_6.q)=0 v(xc1_6.qb)={vdd} v(xc1_7.q)={vdd} v(xc1_7.qb)=0
.ic v(xc1_8.q)=0 v(xc1_8.qb)={vdd} v(xc1_9.q)={vdd} v(xc1_9.qb)=0 v(xc1_10.q)=0 v(xc1_10.qb)={vdd} v(xc1_11.q)={vdd} v(xc1_11.qb)=0 v(xc1_12.q)=0 v(xc1_12.qb)={vdd} v(xc1_13.q)={vdd} v(xc1_13.qb)=0 v(xc1_14.q)=0 v(xc1_14.qb)={vdd} v(xc1_15.q)={vdd} v(xc1_15.qb)=0
.ic v(xsa.latch)=0 v(xsa.latch_b)={vdd}

* Split before SAE and at SAE, and the decision
* Q must be high before SAE falls, so a split that resolves later counts as
* a wrong decision.
.meas tran dl_before find v(DL) at=1.95n
.meas tran dlb_before find v(DLB) at=1.95n
.meas tran split_mv param='1000*(dl_before - dlb_before)'
.meas tran dl_at_sae find v(DL) when v(SAE)='vdd/2' rise=1
.meas tran dlb_at_sae find v(DLB) when v(SAE)='vdd/2' rise=1
.meas tran split_at_sae_mv param='1000*(dl_at_sae - dlb_at_sae)'
.meas tran q_before_fall find v(Q) at=3.9n
.meas tran decision_right param='q_before_fall > vdd/2 ? 1 : 0'

* SAE to Q, 50 % to 50 %
.meas tran delay trig v(SAE) val='vdd/2' rise=1 targ v(Q) val='vdd/2' rise=1
.meas tran sae_to_q_ps param='1e12*delay'

* Energy over the cycle
* The SAE source's charge is taken over the high phase only, so it is the
* charge that one amplifier's SAE gates take from the driver.
.meas tran amp_charge integ i(vamp) from=0.2n to=6.4n
.meas tran q_charge integ i(vqload) from=0.2n to=6.4n
.meas tran sae_charge integ i(vsae) from=1.9n to=3.9n
.meas tran amp_energy_fj param='-1e15*vdd*amp_charge'
.meas tran q_energy_fj param='1e15*vdd*q_charge'
.meas tran core_energy_fj param='amp_energy_fj - q_energy_fj'
.meas tran sae_energy_fj param='-1e15*vdd*sae_charge'

.tran 5p 6.5n
.save v(DL) v(DLB) v(SAE) v(Q) v(BLB0) v(WL) i(vamp) i(vqload) i(vsae)

.control
set num_threads=1
.endc

.end
