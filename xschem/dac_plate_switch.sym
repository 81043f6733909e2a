v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wr=@wr ngr=@ngr wg=@wg ngg=@ngg wi=@wi"
template="name=x1 wr=1u ngr=1 wg=0.3u ngg=1 wi=0.15u"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 140 -60 140 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=plate dir=inout}
L 4 -80 10 -60 10 {}
T {plate} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=br dir=inout}
L 4 -80 30 -60 30 {}
T {br} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=bg dir=inout}
L 4 -80 50 -60 50 {}
T {bg} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vref dir=inout}
L 4 -80 70 -60 70 {}
T {vref} -55 65 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vdds dir=inout}
L 4 -80 90 -60 90 {}
T {vdds} -55 85 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vss dir=inout}
L 4 -80 110 -60 110 {}
T {vss} -55 105 0 0 0.15 0.15 {}
T {dac_plate_switch} -55 145 0 0 0.2 0.2 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
