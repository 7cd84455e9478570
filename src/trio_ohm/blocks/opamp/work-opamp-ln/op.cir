* size.py refinement: operating point, follower at mid-rail
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include /work/wt/opampln/src/trio_ohm/blocks/opamp/work-opamp-ln/opamp_refine.spice
.options num_threads=1
.temp 27
Vdd vdd 0 3.3
Vin inp 0 1.65
XA inp out out vdd 0 opamp_ln
CL out 0 5p
.control
op
let idd = -i(vdd)
print v(xa.nb) v(xa.pb) v(xa.fbl) v(xa.ftl) v(xa.ftr) v(xa.o1) v(xa.vcn) v(xa.vcp)
print @n.xa.xmb1.nsg13_hv_nmos[ids] @n.xa.xm7.nsg13_hv_nmos[ids] idd
print @n.xa.xmp4.nsg13_hv_pmos[vdss] @n.xa.xmn3a.nsg13_hv_nmos[vdss]
print @n.xa.xmpc4.nsg13_hv_pmos[vds] @n.xa.xmpc4.nsg13_hv_pmos[vdss]
.endc
.end
