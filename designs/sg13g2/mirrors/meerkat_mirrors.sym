v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=iin dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=tail dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=load_a dir=out}
B 5 117.5 37.5 122.5 42.5 {name=load_b dir=out}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.25 0.25 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {iin} -95 -5 0 0 0.2 0.2 {}
T {tail} 60 -45 0 0 0.2 0.2 {}
T {load_a} 45 -5 0 0 0.2 0.2 {}
T {load_b} 45 35 0 0 0.2 0.2 {}
