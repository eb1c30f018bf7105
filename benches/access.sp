Nitrow macro access bench

* Reads and writes of the far word (address 31: row 15 and column 15 for
* bit 7) at the bench period, after a read of word 30 defines Q. Figures
* from the post script python/nitrow/access.py:
* - access_ns: CLK rise (50 %) to the last Q bit crossing 50 %, worst over
*   the three reads that change Q
* - cycle_ns: the high phase needed by the slower of that access and a
*   write (CLK rise to every written cell node at 90 % of its new level),
*   plus the low phase needed by the slower of the restore (CLK fall to
*   every bitline and RBLM within 20 mV of VDD) and the 1.5 ns in which the
*   inputs must hold and set up around CLK low
* - read_energy_pj: energy drawn from the macro's VDD pin from the CLK rise
*   of the fourth cycle (a read that changes all of Q) to the next CLK rise.
*   The pin sources' own energy is not counted.

.param corner_index=0

.include spice/array.spice
.include spice/replica_wordline.spice
.include spice/row_decoder.spice
.include spice/column_periphery.spice
.include spice/replica_column.spice
.include spice/nitrow.spice
.include build/frontend/nitrow_frontend.spice
.include build/xschem/timing_control.spice
.include trim/codes.spice
.include build/stimulus/access.spice

* supply and trim pins
vdd vdd 0 {vdd}
vtrim0 trim0_drive 0 {vdd*trim_bit0}
vtrim1 trim1_drive 0 {vdd*trim_bit1}
vtrim2 trim2_drive 0 {vdd*trim_bit2}
rtrim0 trim0_drive TRIM0 500
rtrim1 trim1_drive TRIM1 500
rtrim2 trim2_drive TRIM2 500

xdut CLK EN WE A0 A1 A2 A3 A4
+ D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 vdd 0 nitrow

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
save v(vdd) vdd#branch v(clk) v(xdut.rblm) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15) v(xdut.xarray.xr15.xc1.q) v(xdut.xarray.xr15.xc3.q) v(xdut.xarray.xr15.xc5.q) v(xdut.xarray.xr15.xc7.q) v(xdut.xarray.xr15.xc9.q) v(xdut.xarray.xr15.xc11.q) v(xdut.xarray.xr15.xc13.q) v(xdut.xarray.xr15.xc15.q)
run
wrdata access.txt v(vdd) i(vdd) v(clk) v(xdut.rblm) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15) v(xdut.xarray.xr15.xc1.q) v(xdut.xarray.xr15.xc3.q) v(xdut.xarray.xr15.xc5.q) v(xdut.xarray.xr15.xc7.q) v(xdut.xarray.xr15.xc9.q) v(xdut.xarray.xr15.xc11.q) v(xdut.xarray.xr15.xc13.q) v(xdut.xarray.xr15.xc15.q)
.endc
.end
