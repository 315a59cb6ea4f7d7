* both arrays, one with a continued line and one in capitals

Va cell_a_A1 0 0.1
XCELL_A cell_a_A1 cell_a_A2 cell_a_B1 cell_a_B2 0 CELL_A
Xcell_ab cell_ab_ea cell_ab_eb
+ 0 cell_ab m=1

.control
op
echo Cell_A
print v(cell_a_A1)
echo cell_ab
print v(cell_ab_ea)
.endc

.end
