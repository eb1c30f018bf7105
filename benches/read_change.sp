Nitrow read-change bench, back-to-back reads of newly selected rows

* Four writes put a checkerboard background word (0x55 or 0xAA by row and
* column) over its inverse, then every read selects a new row, in a new or
* the same group of four rows, and returns the complement of the read before
* it. The first access after power-up is a read, and one read follows two
* idle cycles. Every input pin moves only at the published setup time before
* CLK rises (SETUP_NS in python/nitrow/frontend.py), so it settles exactly
* at the limit and changes only long after the hold time. Figures from the
* post script python/nitrow/read_change.py:
* - bit_errors counts wrong or invalid read bits of Q 0.2 ns before the next
*   CLK rise, and bits of Q that change across a write
* - least_split_mv is the least DL - DLB of the eight bits at SAE's rise
*   (50 %) over every read, negative when a line pair splits the wrong way.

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
.include build/stimulus/read_change.spice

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

* solver
* KLU factors the macro's 15,500 equations in about a quarter of the time of
* the default Sparse solver and steps through the same time points.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xcolumns.dl0) v(xdut.xcolumns.dl1) v(xdut.xcolumns.dl2) v(xdut.xcolumns.dl3) v(xdut.xcolumns.dl4) v(xdut.xcolumns.dl5) v(xdut.xcolumns.dl6) v(xdut.xcolumns.dl7) v(xdut.xcolumns.dlb0) v(xdut.xcolumns.dlb1) v(xdut.xcolumns.dlb2) v(xdut.xcolumns.dlb3) v(xdut.xcolumns.dlb4) v(xdut.xcolumns.dlb5) v(xdut.xcolumns.dlb6) v(xdut.xcolumns.dlb7)
run
wrdata read_change.txt v(vdd) v(clk) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xcolumns.dl0) v(xdut.xcolumns.dl1) v(xdut.xcolumns.dl2) v(xdut.xcolumns.dl3) v(xdut.xcolumns.dl4) v(xdut.xcolumns.dl5) v(xdut.xcolumns.dl6) v(xdut.xcolumns.dl7) v(xdut.xcolumns.dlb0) v(xdut.xcolumns.dlb1) v(xdut.xcolumns.dlb2) v(xdut.xcolumns.dlb3) v(xdut.xcolumns.dlb4) v(xdut.xcolumns.dlb5) v(xdut.xcolumns.dlb6) v(xdut.xcolumns.dlb7)
.endc
.end
