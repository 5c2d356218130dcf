* ==============================================================================
* unit_cell.spice    stub, not designed yet
* ==============================================================================
.subckt unit_cell vdd vss q qb t0 t1 t2 t3 t4 sel outp outn cal_bus
.ends unit_cell
