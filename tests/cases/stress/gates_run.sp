* stack nodes of two gates and a pass pair
.include gates.spice
xtwo a b y vdd 0 nor2
xthree a b c z vdd 0 nor3
xswitch in out g 0 pass
.control
tran 1n 2n
.endc
.end
