+ stray continuation
.subckt broken A Y
xb A Y missing_cell
.ends
