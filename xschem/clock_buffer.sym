v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
T {vdd} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {vss} 75 14 0 1 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
T {clk} -75 -6 0 0 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=clk_cmp dir=out}
T {clk_cmp} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=clk_enc dir=out}
T {clk_enc} 75 54 0 1 0.15 0.15 {}
T {@symname} -80 -40 0 0 0.25 0.25 {}
T {@name} -80 85 0 0 0.2 0.2 {}
