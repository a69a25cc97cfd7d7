B 5 -2.5 -2.5 2.5 2.5 {name=a dir=inout}
B 5 -2.5 17.5 2.5 22.5 {name=b dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=c dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=d dir=inout}
