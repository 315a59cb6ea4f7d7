* two inner nets of the front end in a nodeset and a probe
xdut vdd 0 en vbe vbe8 tsense
.nodeset v(xdut.pgate)=1.1
.control
op
print v(xdut.ptat1) v(vbe)
.endc
.end
