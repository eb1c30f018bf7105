* Single replica bitline reference generator

.subckt reference_replica RWL RPCH_B TRIM0 TRIM1 TRIM2 ARM SAE RBL DET VDD VSS

* Replica cells, RBL alone discharges
xref0 RBL RBLB RWL VDD VSS reference_cell
xref1 RBL RBLB RWL VDD VSS reference_cell
xref2 RBL RBLB RWL VDD VSS reference_cell
xref3 RBL RBLB RWL VDD VSS reference_cell

* Dummy cells, wordline off, as in the shipped column: replica cells with the
* wordline on VSS, both storage nodes held low
xdum0 RBL RBLB VSS VDD VSS replica_cell
xdum1 RBL RBLB VSS VDD VSS replica_cell
xdum2 RBL RBLB VSS VDD VSS replica_cell
xdum3 RBL RBLB VSS VDD VSS replica_cell
xdum4 RBL RBLB VSS VDD VSS replica_cell
xdum5 RBL RBLB VSS VDD VSS replica_cell
xdum6 RBL RBLB VSS VDD VSS replica_cell
xdum7 RBL RBLB VSS VDD VSS replica_cell
xdum8 RBL RBLB VSS VDD VSS replica_cell
xdum9 RBL RBLB VSS VDD VSS replica_cell
xdum10 RBL RBLB VSS VDD VSS replica_cell
xdum11 RBL RBLB VSS VDD VSS replica_cell

* Line precharge
xpch RBL RBLB RPCH_B VDD replica_precharge

* Fixed load on RBL
* The detector gate sits on RBL alone here, against half of it per line in
* the shipped generator. This load is trimmed so that both mean SAE delays
* agree within 1 % at tt at the trimmed code.
xfix RBL VSS sky130_fd_pr__cap_mim_m3_1 W={reference_fixed_w} L={reference_fixed_w}

* Trim units on RBL only, weights 1 2 4
xt0 RBL TRIM0 VDD VSS trim_cap
xt1 RBL TRIM1 VDD VSS trim_cap
xt2 RBL TRIM1 VDD VSS trim_cap
xt3 RBL TRIM2 VDD VSS trim_cap
xt4 RBL TRIM2 VDD VSS trim_cap
xt5 RBL TRIM2 VDD VSS trim_cap
xt6 RBL TRIM2 VDD VSS trim_cap

* Line wires, estimated; the sense bench sets the delay with its own fixed load
cwire_rbl RBL VSS 6f
cwire_rblb RBLB VSS 6f

* Detector and SAE driver
xsae RBL ARM SAE DET VDD VSS sae_driver

.ends reference_replica
