Nitrow replica recovery bench

* Reads at a 6 ns period (3.5 ns high) that alternate between words 30 and
* 31, which hold opposite data, at the trim code given by the parameter code
* rather than the corner's trimmed code. Figures from the post script
* python/nitrow/recovery.py:
* - restore_deficit_mv: the largest shortfall of RBLM below VDD at a CLK
*   rise (50 %) that follows a read, zero when RBLM is at or above VDD
* - sae_spread_pct: the range of the SAE delay (RWL rise to SAE rise, both
*   at 50 %) over the reads, as a share of its mean
* - read_errors: read bits that are wrong or between 0.3 VDD and 0.7 VDD
*   0.2 ns before the next CLK rise

.param code=1
.param code_bit0={code - 2*floor(code/2)}
.param code_bit1={floor(code/2) - 2*floor(code/4)}
.param code_bit2={floor(code/4) - 2*floor(code/8)}

.include spice/array.spice
.include spice/replica_wordline.spice
.include spice/row_decoder.spice
.include spice/column_periphery.spice
.include spice/replica_column.spice
.include spice/nitrow.spice
.include build/frontend/nitrow_frontend.spice
.include build/xschem/timing_control.spice
.include build/stimulus/recovery.spice

* supply and trim pins
vdd vdd 0 {vdd}
vtrim0 trim0_drive 0 {vdd*code_bit0}
vtrim1 trim1_drive 0 {vdd*code_bit1}
vtrim2 trim2_drive 0 {vdd*code_bit2}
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
save v(vdd) v(clk) v(xdut.rblm) v(xdut.rwl) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
wrdata recovery.txt v(vdd) v(clk) v(xdut.rblm) v(xdut.rwl) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
