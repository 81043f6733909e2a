v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -80 -50 80 50 {fill=false}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=d dir=in}
T {d} -100 -44 0 0 0.15 0.15 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=db dir=in}
T {db} -100 -24 0 0 0.15 0.15 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ab dir=in}
T {ab} -100 -4 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=cb dir=in}
T {cb} -100 16 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=br dir=out}
T {br} 100 -44 0 0 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=bg dir=out}
T {bg} 100 -24 0 0 0.15 0.15 {}
L 4 -40 50 -40 70 {}
B 5 -42.5 67.5 -37.5 72.5 {name=vdds dir=inout}
T {vdds} -40 56 0 0 0.15 0.15 {}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} 0 56 0 0 0.15 0.15 {}
T {@symname} -75 -70 0 0 0.2 0.2 {}
T {@name} -75 -86 0 0 0.2 0.2 {}
