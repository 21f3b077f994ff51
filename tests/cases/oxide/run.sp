* two-level deck for the oxide measurement
.include cells.spice
vsupply vdd 0 1.2
xtop a b vdd 0 top_cell
.end
