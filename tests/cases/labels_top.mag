magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 64 64
rect 100 0 164 64
<< labels >>
flabel metal2 0 0 64 64 0 FreeSans 480 0 0 0 pgate
flabel metal2 100 0 164 64 0 FreeSans 480 0 0 0 PTAT1
<< end >>
