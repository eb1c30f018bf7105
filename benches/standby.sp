Nitrow standby current bench

* Cells preset to the inverse checkerboard, three writes that flip cells
* and a read that defines Q, then four cycles with EN and WE low and CLK running
* at the benches' clock (6.5 ns, 3.5 ns high), then CLK stopped low for
* 1 us. Figures from the post script python/nitrow/standby.py, from the
* current drawn at the macro's VDD pin (the pin sources' own current is not
* counted):
* - clocked_ua, the average over the last three idle cycles, CLK rise to
*   CLK rise, and clocked_pj, the energy of one such cycle
* - idle_ua, the average over the last 500 ns of the stop. The run fails
*   when the two halves of that window differ by more than 10 % (or 10 nA).
* The current is taken from a transient, never from an operating point,
* which can leave the latches metastable.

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
.include build/stimulus/standby.spice

* supply and trim pins
* TRIM holds code 7 for the first 2.5 ns, so that the replica precharge
* charges every trim unit's plate before the corner's code isolates the
* unused ones. An isolated plate left at the 0 V of the start would leak up
* for microseconds.
vdd vdd 0 {vdd}
vtrim0 trim0_drive 0 pwl(0 {vdd} 2.45n {vdd} 2.55n {vdd*trim_bit0})
vtrim1 trim1_drive 0 pwl(0 {vdd} 2.45n {vdd} 2.55n {vdd*trim_bit1})
vtrim2 trim2_drive 0 pwl(0 {vdd} 2.45n {vdd} 2.55n {vdd*trim_bit2})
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
* Gear integration, because the trapezoidal rule leaves the supply current
* ringing by about 30 uA from step to step once the macro is quiet.
.options klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) vdd#branch v(clk)
run
wrdata standby.txt v(vdd) i(vdd) v(clk)
.endc
.end
