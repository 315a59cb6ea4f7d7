* both arrays named, the first alone placed

Xcell_a cell_a_A1 cell_a_A2 cell_a_B1 cell_a_B2 0 cell_a

.control
op
echo cell_a
print v(cell_a_A1)
echo cell_ab
print v(cell_a_A2)
.endc

.end
