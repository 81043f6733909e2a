v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {fill=false}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d dir=in}
T {d} -100 -54 0 0 0.15 0.15 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=db dir=in}
T {db} -100 -34 0 0 0.15 0.15 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=o dir=in}
T {o} -100 -14 0 0 0.15 0.15 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ab dir=in}
T {ab} -100 6 0 0 0.15 0.15 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cb dir=in}
T {cb} -100 26 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=br dir=out}
T {br} 100 -54 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=bg dir=out}
T {bg} 100 -34 0 0 0.15 0.15 {}
L 4 -40 60 -40 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vdds dir=inout}
T {vdds} -40 66 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 0 66 0 0 0.15 0.15 {}
T {@symname} -75 -80 0 0 0.2 0.2 {}
T {@name} -75 -96 0 0 0.2 0.2 {}
