* Dual replica bitline SAE generator

.subckt replica_column RWL RPCH_B TRIM0 TRIM1 TRIM2 ARM SAE RBLM DET VDD VSS

* Replica cells, both lines discharge
* RBL and RBLB meet at the detector with negligible wire resistance, so
* both lines are the one node RBLM here and each device row lists it twice.
xrep0 RBLM RBLM RWL VDD VSS replica_cell
xrep1 RBLM RBLM RWL VDD VSS replica_cell
xrep2 RBLM RBLM RWL VDD VSS replica_cell
xrep3 RBLM RBLM RWL VDD VSS replica_cell

* Dummy cells, wordline off
* Replica cells with the wordline on VSS: both storage nodes are held low by
* construction, so no dummy starts from an undefined state.
xdum0 RBLM RBLM VSS VDD VSS replica_cell
xdum1 RBLM RBLM VSS VDD VSS replica_cell
xdum2 RBLM RBLM VSS VDD VSS replica_cell
xdum3 RBLM RBLM VSS VDD VSS replica_cell
xdum4 RBLM RBLM VSS VDD VSS replica_cell
xdum5 RBLM RBLM VSS VDD VSS replica_cell
xdum6 RBLM RBLM VSS VDD VSS replica_cell
xdum7 RBLM RBLM VSS VDD VSS replica_cell
xdum8 RBLM RBLM VSS VDD VSS replica_cell
xdum9 RBLM RBLM VSS VDD VSS replica_cell
xdum10 RBLM RBLM VSS VDD VSS replica_cell
xdum11 RBLM RBLM VSS VDD VSS replica_cell

* Line precharge
xpch RBLM RBLM RPCH_B VDD replica_precharge

* Trim units on RBL, weights 1 2 4
xtl0 RBLM TRIM0 VDD VSS trim_cap
xtl1 RBLM TRIM1 VDD VSS trim_cap
xtl2 RBLM TRIM1 VDD VSS trim_cap
xtl3 RBLM TRIM2 VDD VSS trim_cap
xtl4 RBLM TRIM2 VDD VSS trim_cap
xtl5 RBLM TRIM2 VDD VSS trim_cap
xtl6 RBLM TRIM2 VDD VSS trim_cap

* Trim units on RBLB, weights 1 2 4
xtr0 RBLM TRIM0 VDD VSS trim_cap
xtr1 RBLM TRIM1 VDD VSS trim_cap
xtr2 RBLM TRIM1 VDD VSS trim_cap
xtr3 RBLM TRIM2 VDD VSS trim_cap
xtr4 RBLM TRIM2 VDD VSS trim_cap
xtr5 RBLM TRIM2 VDD VSS trim_cap
xtr6 RBLM TRIM2 VDD VSS trim_cap

* Detector and SAE driver
xsae RBLM ARM SAE DET VDD VSS sae_driver

.ends replica_column
