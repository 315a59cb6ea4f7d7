* the second array alone

Xcell_ab cell_ab_ea cell_ab_eb 0 cell_ab

.control
op
echo cell_ab
print v(cell_ab_ea)
.endc

.end
