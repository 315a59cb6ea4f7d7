* three ports of a front end
.subckt tsense VDD EN VBE
*.PININFO VDD:B EN:I VBE:O
.ends
