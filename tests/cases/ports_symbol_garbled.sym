v {xschem version=3.4.5 file_version=1.2}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD}
