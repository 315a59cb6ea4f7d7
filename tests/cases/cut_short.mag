magic
tech sky130A
timestamp 1797712581
<< psubdiff >>
rect -100 3334 3346 3346
rect -100 3298 -88 3334
