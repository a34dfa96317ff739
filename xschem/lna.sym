v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -130 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=gsel dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=iref dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
T {inp} -95 -65 0 0 0.15 0.15 {}
T {inn} -95 -25 0 0 0.15 0.15 {}
T {outp} 95 -65 0 1 0.15 0.15 {}
T {outn} 95 -25 0 1 0.15 0.15 {}
T {gsel} -95 35 0 0 0.15 0.15 {}
T {iref} -95 75 0 0 0.15 0.15 {}
