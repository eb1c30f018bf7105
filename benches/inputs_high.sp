Nitrow front-end bench, inputs changing while CLK is high

* Sixteen reads and writes whose row changes every cycle. While CLK is high
* every input first flips to the inverse of the present access and then
* moves to the next access (1.0 ns and 2.5 ns after CLK rises), so the
* latches must hold the present access through the whole high phase.
* Every write flips its cells, and each read after a write goes to another
* row. bit_errors (post script python/nitrow/frontend.py) counts wrong or
* invalid read bits 0.2 ns before the next CLK rise and bits of Q that
* change across a write. Inputs come through 500 ohm with 100 ps edges,
* CLK at 6.5 ns (3.5 ns high), and Q is loaded with 10 fF.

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
.include build/stimulus/inputs_high.spice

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
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
wrdata inputs_high.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
