* the first array alone

Xcell_a cell_a_A1 cell_a_A2 cell_a_B1 cell_a_B2 0 cell_a

.control
op
echo cell_a
print v(cell_a_A1)
.endc

.end
