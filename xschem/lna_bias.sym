v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=vbias dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vcas dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {iref} -55 -27 0 0 0.15 0.15 {}
T {vbias} 55 -27 0 1 0.15 0.15 {}
T {vcas} 55 13 0 1 0.15 0.15 {}
T {vdd} 5 -57 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
