Nitrow model block: decoder, wordline and timing control

* The timing control and the decoder are the only blocks measured here. The
* rest of the core is placed around them as their load and as the source of
* DET and SAE, with the replica column at the corner's trimmed code driven
* from this deck rather than through the macro.

.param corner_index=0

.include spice/array.spice
.include spice/replica_wordline.spice
.include spice/row_decoder.spice
.include spice/column_periphery.spice
.include spice/replica_column.spice
.include build/xschem/timing_control.spice
.include trim/codes.spice
.include build/stimulus/model.spice

* supply and trim pins
vdd vdd 0 {vdd}
vtrim0 trim0_drive 0 {vdd*trim_bit0}
vtrim1 trim1_drive 0 {vdd*trim_bit1}
vtrim2 trim2_drive 0 {vdd*trim_bit2}
rtrim0 trim0_drive TRIM0 500
rtrim1 trim1_drive TRIM1 500
rtrim2 trim2_drive TRIM2 500

* timing control and decoder
xtiming CLK EN WE RWL SAE PCH_B WLEN RWLEN RPCH_B WDEN ARM IDLE vdd 0 timing_control
xrows A1 A2 A3 A4 WLEN RWLEN DET ARM
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL vdd 0 row_decoder

* loads, as placed in the macro
xarray
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ vdd 0 array
xcolumns
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PCH_B A0 WDEN D0 D1 D2 D3 D4 D5 D6 D7 SAE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 vdd 0 column_periphery
xreplica RWL RPCH_B TRIM0 TRIM1 TRIM2 ARM SAE RBLM DET vdd 0 replica_column

* wires across the array, as in the macro
cwire_rwl RWL 0 10.4f
cwire_sae SAE 0 13.5f
cwire_pch PCH_B 0 13.5f
cwire_arm ARM 0 13.5f
cwire_rpch RPCH_B 0 13.5f

* output loads
cq0 Q0 0 10f
cq1 Q1 0 10f
cq2 Q2 0 10f
cq3 Q3 0 10f
cq4 Q4 0 10f
cq5 Q5 0 10f
cq6 Q6 0 10f
cq7 Q7 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(idle) v(wlen) v(rwl) v(wl15) v(sae) v(xarray.xr15.xc1.q) v(xarray.xr15.xc3.q) v(xarray.xr15.xc5.q) v(xarray.xr15.xc7.q) v(xarray.xr15.xc9.q) v(xarray.xr15.xc11.q) v(xarray.xr15.xc13.q) v(xarray.xr15.xc15.q)
run
wrdata model_wordline.txt v(vdd) v(clk) v(idle) v(wlen) v(rwl) v(wl15) v(sae) v(xarray.xr15.xc1.q) v(xarray.xr15.xc3.q) v(xarray.xr15.xc5.q) v(xarray.xr15.xc7.q) v(xarray.xr15.xc9.q) v(xarray.xr15.xc11.q) v(xarray.xr15.xc13.q) v(xarray.xr15.xc15.q)
.endc
.end
