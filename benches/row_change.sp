Nitrow front-end bench, a new row every cycle

* The accesses of inputs_high, whose row changes every cycle, with the same
* inputs. old_wordline_mv is the highest level of the previous access's
* wordline while CLK is high, over every cycle, and bit_errors counts as
* in inputs_high (post script python/nitrow/frontend.py).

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
.include build/stimulus/row_change.spice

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
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
run
wrdata row_change.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.endc
.end
