v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trio-ohm: opamp_ln with a net label on every pin; netlist with the kit's xschemrc} -200 -160 0 0 0.3 0.3 {}
C {opamp_ln.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 30 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l2 lab=INN}
C {devices/lab_pin.sym} 80 0 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 0 60 0 1 {name=l5 lab=VSS}
