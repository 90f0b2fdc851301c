* Deck with a cell that no netlist defines
vvpwr vpwr 0 {vdd}
xbroken vpwr 0 no_such_cell
.tran 1p 1n
.meas tran level find v(vpwr) at=0.5n
.end
