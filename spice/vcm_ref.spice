.subckt vcm_ref vcm vdd vss

* DIVIDER
* About 5 kohm each, 0.32 mW at tt. The ties charge both top plates from vcm
* after the clock starts, so the source is 2.5 kohm, near 5 ns with the
* decoupling capacitor. At 20 kohm vcm fell to 0.74 V and was still 75 mV
* low 180 ns later.
xupper vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xlower vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=10.6

* DECOUPLING
xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends vcm_ref
