v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 40 60 40 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=env dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vssi dir=in}
T {in} -75 -6.25 0 0 0.2 0.2 {}
T {env} 75 -6.25 0 1 0.2 0.2 {}
T {vdd} 5 -57.5 0 0 0.2 0.2 {}
T {vss} 5 42.5 0 0 0.2 0.2 {}
T {vssi} 45 42.5 0 0 0.2 0.2 {}
T {@symname} 0 -35 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -77.5 0 0 0.2 0.2 {}
