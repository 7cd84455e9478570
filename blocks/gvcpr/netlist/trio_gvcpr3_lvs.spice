* LVS reference of trio_gvcpr3 (trio_ohm.blocks.gvcpr.layout.lvs_reference)
.subckt trio_gvcpr3 in vc sg vdd vss
MM2 in g2 sg vss sg13_hv_nmos W=29.44u L=3.1u ng=2 m=1
MM3 in in vn vss sg13_hv_nmos W=58.88u L=3.1u ng=4 m=1
MM4 in y vn vss sg13_hv_nmos W=29.44u L=3.1u ng=4 m=1
MM5 y y vn vss sg13_hv_nmos W=7.36u L=3.1u ng=1 m=1
MM1 y in vp vdd sg13_hv_pmos W=17.2u L=1u ng=4 m=1
MMR g2 g2 vc vss sg13_hv_nmos W=58.88u L=3.1u ng=4 m=1
MNF d sg vn vss sg13_hv_nmos W=27u L=3.1u ng=2 m=1
MNS vn d vss vss sg13_hv_nmos W=4u L=1u ng=1 m=1
MPF e sg vp vdd sg13_hv_pmos W=31.8u L=1u ng=6 m=1
MPS vp f vdd vdd sg13_hv_pmos W=2u L=3u ng=1 m=1
MPL vss e f vdd sg13_hv_pmos W=1u L=3u ng=1 m=1
MNA nb nb vss vss sg13_hv_nmos W=4u L=2u ng=1 m=1
MNB pb nb r vss sg13_hv_nmos W=32u L=2u ng=8 m=1
MRR r vdd vss vss sg13_hv_nmos W=0.3u L=27u ng=1 m=1
MS1 pb sg nb vss sg13_hv_nmos W=0.45u L=5u ng=1 m=1
MPA nb pb vdd vdd sg13_hv_pmos W=0.6u L=6u ng=1 m=1
MPB pb pb vdd vdd sg13_hv_pmos W=0.6u L=6u ng=1 m=1
MPO1 d pb vdd vdd sg13_hv_pmos W=3.6u L=6u ng=1 m=1
MPO2 g2 pb vdd vdd sg13_hv_pmos W=1.8u L=6u ng=1 m=1
MPO3 nd pb vdd vdd sg13_hv_pmos W=0.6u L=6u ng=1 m=1
MPO4 f pb vdd vdd sg13_hv_pmos W=0.6u L=6u ng=1 m=1
MND nd nd vss vss sg13_hv_nmos W=0.4u L=8u ng=1 m=1
MNO1 e nd vss vss sg13_hv_nmos W=2u L=8u ng=1 m=1
* dummies: 2 NMOS fingers with every terminal on vss (dropped by the kit LVS)
.ends trio_gvcpr3
