* two-level deck for the stress scan
.include kit_models.spice
.include cells.spice
xtop a b vdd 0 pair
.control
tran 1n 2n
.endc
.end
