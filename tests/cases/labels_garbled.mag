magic
<< labels >>
flabel metal2 0 0 FreeSans pgate
<< end >>
