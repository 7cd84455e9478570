v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include opamp_ln.spice"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
T {@symname} -50 -95 0 0 0.3 0.3 {}
T {@name} 20 30 0 0 0.3 0.3 {}
T {two-stage op-amp, 3.3 V, C_L 5 pF} -50 75 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inp dir=inout}
T {+ inp} -55 22 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inn dir=inout}
T {- inn} -55 -38 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
T {out} 45 -20 0 0 0.2 0.2 {}
L 4 0 -60 0 -30 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
T {vdd} 5 -60 0 0 0.2 0.2 {}
L 4 0 60 0 30 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 5 45 0 0 0.2 0.2 {}
