v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit}
B 2 0 0 10 10 {}
