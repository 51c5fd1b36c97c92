.subckt vcm_ref vcm vdd vss

* DIVIDER
* about 40 kohm each, 40 uW at tt
xupper vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=43
xlower vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=43

* DECOUPLING
xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends vcm_ref
