* pair of devices
.subckt pair in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xp out in mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr mid vdd vss sky130_fd_pr__res_high_po w=0.35 l=2
.ends
