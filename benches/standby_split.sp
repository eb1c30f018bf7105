Nitrow standby current by block

* The standby bench's cycles on a copy of the macro netlist in which each
* block draws from its own supply (build/energy/nitrow_split.spice, written
* by python/nitrow/energy.py). That copy holds its own leaf cells, so the
* replica column runs from its schematic here. The post script
* (python/nitrow/standby.py split) averages each supply over the standby
* bench's windows.

.param corner_index=0

.include trim/codes.spice
.include build/stimulus/standby.spice
.include build/energy/nitrow_split.spice

* trim pins, code 7 until the plates have charged as in the standby bench
vtrim0 trim0_drive 0 pwl(0 {vdd} 2.45n {vdd} 2.55n {vdd*trim_bit0})
vtrim1 trim1_drive 0 pwl(0 {vdd} 2.45n {vdd} 2.55n {vdd*trim_bit1})
vtrim2 trim2_drive 0 pwl(0 {vdd} 2.45n {vdd} 2.55n {vdd*trim_bit2})
rtrim0 trim0_drive TRIM0 500
rtrim1 trim1_drive TRIM1 500
rtrim2 trim2_drive TRIM2 500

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
.options klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) vrest#branch varray#branch vbitline_precharge#branch vcolumn_mux#branch vdetector#branch vfront_end#branch vq_outputs#branch vreplica_cells#branch vreplica_precharge#branch vreplica_wordline#branch vrow_decoder#branch vsae_driver#branch vsense_amplifiers#branch vtiming_other#branch vtiming_pch#branch vtiming_rpch#branch vtiming_wlen#branch vtrim_units#branch vwrite_drivers#branch
run
wrdata standby_split.txt v(vdd) v(clk) i(vrest) i(varray) i(vbitline_precharge) i(vcolumn_mux) i(vdetector) i(vfront_end) i(vq_outputs) i(vreplica_cells) i(vreplica_precharge) i(vreplica_wordline) i(vrow_decoder) i(vsae_driver) i(vsense_amplifiers) i(vtiming_other) i(vtiming_pch) i(vtiming_rpch) i(vtiming_wlen) i(vtrim_units) i(vwrite_drivers)
.endc
.end
