Nitrow macro pattern bench

* Pattern 0 presets every cell to the inverse checkerboard and writes the
* checkerboard at every address, then reads every address back. Pattern 1
* swaps the two, so every write flips its cell in both runs.
*
* bit_errors (post script python/nitrow/macro.py) counts, over 8 bits:
* - each read bit whose Q, sampled 0.2 ns before the next CLK rise, is not
*   the written value (Q below 0.3 VDD reads 0, above 0.7 VDD reads 1, and
*   a level between them is an error)
* - each bit of Q that changes across a write cycle, because a write must
*   leave Q holding the last read.
* Inputs come through 500 ohm with 100 ps edges, CLK at 6.5 ns (3.5 ns
* high), inputs changing 1.5 ns after CLK falls. Q is loaded with 10 fF.

.param pattern=0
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
.include build/stimulus/macro.spice

* supply and trim pins
vdd vdd 0 {vdd}
vpattern pattern 0 {pattern}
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
save v(vdd) v(pattern) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
wrdata macro.txt v(vdd) v(pattern) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
