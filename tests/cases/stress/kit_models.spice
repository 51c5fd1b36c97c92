* stand-in for a kit model file that defines a resistor as a subcircuit
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
xc0 r0 b 0.5
rbody r0 r1 1k
.ends
