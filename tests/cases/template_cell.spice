* the cell name of a sizes file
.subckt ${cell} d vss
.ends ${cell}
