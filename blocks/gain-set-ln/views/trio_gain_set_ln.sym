v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include trio_gain_set_ln.spice"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
T {@symname} -70 -90 0 0 0.3 0.3 {}
T {@name} 40 75 0 0 0.3 0.3 {}
T {R_eq 8.66k..24k by V_C} -70 -10 0 0 0.25 0.25 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=in dir=inout}
T {in} -75 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vc dir=inout}
T {vc} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=sg dir=inout}
T {sg} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
T {vdd} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
T {vss} -75 24 0 0 0.2 0.2 {}
L 7 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=tn0 dir=inout}
T {tn0} 75 -56 0 1 0.2 0.2 {}
L 7 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=tn1 dir=inout}
T {tn1} 75 -36 0 1 0.2 0.2 {}
L 7 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=tn2 dir=inout}
T {tn2} 75 -16 0 1 0.2 0.2 {}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=tn3 dir=inout}
T {tn3} 75 4 0 1 0.2 0.2 {}
