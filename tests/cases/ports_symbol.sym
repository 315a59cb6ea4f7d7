v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VBE dir=out}
