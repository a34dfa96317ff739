v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=gsel dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=steer dir=out}
B 5 77.5 17.5 82.5 22.5 {name=steer_b dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vcas dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@name} -55 -55 0 0 0.2 0.2 {}
T {lna_gsel} -30 -5 0 0 0.25 0.25 {}
T {gsel} -55 -27 0 0 0.15 0.15 {}
T {steer} 55 -27 0 1 0.15 0.15 {}
T {steer_b} 55 13 0 1 0.15 0.15 {}
T {vcas} -28 -55 0 0 0.15 0.15 {}
T {vdd} 12 -55 0 0 0.15 0.15 {}
T {vss} -8 42 0 0 0.15 0.15 {}
