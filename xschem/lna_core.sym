v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -120 -120 -120 {}
L 4 140 -140 120 -140 {}
L 4 140 -120 120 -120 {}
L 4 140 -60 120 -60 {}
L 4 140 -40 120 -40 {}
L 4 140 -20 120 -20 {}
L 4 140 0 120 0 {}
L 4 140 20 120 20 {}
L 4 140 40 120 40 {}
L 4 140 80 120 80 {}
L 4 140 100 120 100 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=inp dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=inn dir=in}
B 5 137.5 -142.5 142.5 -137.5 {name=outp dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=outn dir=out}
B 5 137.5 77.5 142.5 82.5 {name=srcp dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=srcn dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=drp dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=drn dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=casp dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=casn dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=vbias dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=vcas dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=steer dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=steer_b dir=in}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {@symname} -60 -170 0 0 0.25 0.25 {}
T {@name} 125 -200 0 0 0.25 0.25 {}
T {inp} -115 -148 0 0 0.2 0.2 {}
T {inn} -115 -128 0 0 0.2 0.2 {}
T {vbias} -115 32 0 0 0.2 0.2 {}
T {vcas} -115 52 0 0 0.2 0.2 {}
T {steer} -115 72 0 0 0.2 0.2 {}
T {steer_b} -115 92 0 0 0.2 0.2 {}
T {outp} 115 -148 0 1 0.2 0.2 {}
T {outn} 115 -128 0 1 0.2 0.2 {}
T {drp} 115 -68 0 1 0.2 0.2 {}
T {drn} 115 -48 0 1 0.2 0.2 {}
T {casp} 115 -8 0 1 0.2 0.2 {}
T {casn} 115 12 0 1 0.2 0.2 {}
T {srcp} 115 72 0 1 0.2 0.2 {}
T {srcn} 115 92 0 1 0.2 0.2 {}
T {vdd} 5 -175 0 0 0.2 0.2 {}
T {vss} 5 160 0 0 0.2 0.2 {}
