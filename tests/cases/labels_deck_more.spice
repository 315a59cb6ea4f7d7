* a third inner net, kick, that the layout of labels_top.mag does not label
xdut vdd 0 en vbe vbe8 tsense
.ic v(xdut.kick)=0
.end
