* LVS reference of opamp_ln, from opamp_ln.spice (trio_ohm.blocks.opamp.layout.lvs_reference)
.subckt opamp_ln inp inn out vdd vss
* RB: the 22 series bodies RB1..RB22, combined as the kit LVS combines them
MMB1 nb nb vss vss sg13_hv_nmos W=3.795u L=4u ng=1 m=1
MMB2 pb nb rs vss sg13_hv_nmos W=15.18u L=4u ng=4 m=1
MMB3 pb pb vdd vdd sg13_hv_pmos W=5.535u L=4.78u ng=1 m=1
MMB4 nb pb vdd vdd sg13_hv_pmos W=5.535u L=4.78u ng=1 m=1
MMS1A su vss ms1_s1 vdd sg13_hv_pmos W=0.3u L=10u ng=1 m=1
MMS1B ms1_s1 vss ms1_s2 vdd sg13_hv_pmos W=0.3u L=10u ng=1 m=1
MMS1C ms1_s2 vss ms1_s3 vdd sg13_hv_pmos W=0.3u L=10u ng=1 m=1
MMS1D ms1_s3 vss vdd vdd sg13_hv_pmos W=0.3u L=10u ng=1 m=1
MMS2 pb su nb vss sg13_hv_nmos W=1u L=1u ng=1 m=1
MMS3 su nb vss vss sg13_hv_nmos W=10u L=1u ng=1 m=1
MMB5 vcn pb vdd vdd sg13_hv_pmos W=2.77u L=4.78u ng=1 m=1
MMB6A vcn vcn mb6_s1 vss sg13_hv_nmos W=0.3u L=8u ng=1 m=1
MMB6B mb6_s1 vcn vss vss sg13_hv_nmos W=0.3u L=8u ng=1 m=1
MMB7 vcp nb vss vss sg13_hv_nmos W=1.9u L=4u ng=1 m=1
MMB8 vcp vcp vdd vdd sg13_hv_pmos W=1u L=6.72u ng=1 m=1
MMPT tp pb vdd vdd sg13_hv_pmos W=60.2u L=4u ng=7 m=1
MMNT tn nb vss vss sg13_hv_nmos W=98.665u L=8u ng=7 m=1
MMP1 fbl inn tp tp sg13_hv_pmos W=421.41u L=1.645u ng=22 m=1
MMP2 fbr inp tp tp sg13_hv_pmos W=421.41u L=1.645u ng=22 m=1
MMN1 ftl inn tn tn sg13_hv_nmos W=237.36u L=3.54u ng=12 m=1
MMN2 ftr inp tn tn sg13_hv_nmos W=237.36u L=3.54u ng=12 m=1
MMP3 ftl pb vdd vdd sg13_hv_pmos W=77.49u L=4.78u ng=14 m=1
MMP4 ftr pb vdd vdd sg13_hv_pmos W=77.49u L=4.78u ng=14 m=1
MMPC3 xl vcp ftl vdd sg13_hv_pmos W=43.41u L=1u ng=6 m=1
MMPC4 o1 vcp ftr vdd sg13_hv_pmos W=43.41u L=1u ng=6 m=1
MMNC3 xl vcn fbl vss sg13_hv_nmos W=21.3u L=2u ng=4 m=1
MMNC4 o1 vcn fbr vss sg13_hv_nmos W=21.3u L=2u ng=4 m=1
MMN3A fbl xl mn3_s1 vss sg13_hv_nmos W=24.06u L=7.96u ng=4 m=1
MMN3B mn3_s1 xl vss vss sg13_hv_nmos W=24.06u L=7.96u ng=4 m=1
MMN4A fbr xl mn4_s1 vss sg13_hv_nmos W=24.06u L=7.96u ng=4 m=1
MMN4B mn4_s1 xl vss vss sg13_hv_nmos W=24.06u L=7.96u ng=4 m=1
MM6 out o1 vdd vdd sg13_hv_pmos W=33.32u L=1u ng=8 m=1
MM7 out nb vss vss sg13_hv_nmos W=30.4u L=2u ng=16 m=1
MMRZ cz vss o1 vdd sg13_hv_pmos W=2.58u L=1u ng=1 m=1
RRB1 rs vss vss rppd w=1u l=194.92u m=1
CCC1 cz out cap_cmim w=57.02u l=57.02u m=1
CCC2 cz out cap_cmim w=57.02u l=57.02u m=1
CCC3 cz out cap_cmim w=57.02u l=57.02u m=1
CCC4 cz out cap_cmim w=57.02u l=57.02u m=1
* ISO: isosub and n-well ring both on tn in the layout; tub on its own net
DISO tn iso_tub vss isolbox l=110.36u w=29.27u
* DN1: dummy, every terminal on tn: the kit LVS drops a device whose terminals are all one net from the layout, so it is left out here too
* DP1: dummy, every terminal on tp: the kit LVS drops a device whose terminals are all one net from the layout, so it is left out here too
* DP3: dummy, every terminal on vdd: the kit LVS drops a device whose terminals are all one net from the layout, so it is left out here too
* DN3A: dummy, every terminal on vss: the kit LVS drops a device whose terminals are all one net from the layout, so it is left out here too
* DN3B: dummy, every terminal on vss: the kit LVS drops a device whose terminals are all one net from the layout, so it is left out here too
.ends opamp_ln
