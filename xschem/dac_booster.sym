v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -80 -20 80 20 {fill=false}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
T {en} -100 -14 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=g dir=out}
T {g} 100 -14 0 0 0.15 0.15 {}
L 4 -40 20 -40 40 {}
B 5 -42.5 37.5 -37.5 42.5 {name=vref dir=inout}
T {vref} -40 26 0 0 0.15 0.15 {}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=vdds dir=inout}
T {vdds} 0 26 0 0 0.15 0.15 {}
L 4 40 20 40 40 {}
B 5 37.5 37.5 42.5 42.5 {name=vss dir=inout}
T {vss} 40 26 0 0 0.15 0.15 {}
T {@symname} -75 -40 0 0 0.2 0.2 {}
T {@name} -75 -56 0 0 0.2 0.2 {}
