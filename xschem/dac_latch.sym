v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {fill=false}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=d dir=in}
T {d} -100 -34 0 0 0.15 0.15 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
T {en} -100 -14 0 0 0.15 0.15 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en_b dir=in}
T {en_b} -100 6 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
T {q} 100 -34 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=qb dir=out}
T {qb} 100 -14 0 0 0.15 0.15 {}
L 4 -40 40 -40 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vdds dir=inout}
T {vdds} -40 46 0 0 0.15 0.15 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 0 46 0 0 0.15 0.15 {}
T {@symname} -75 -60 0 0 0.2 0.2 {}
T {@name} -75 -76 0 0 0.2 0.2 {}
