* opamp_ln.spice -- written by src/trio_ohm/blocks/opamp/size.py; do not edit by hand
* two-stage Miller op-amp for the trio-ohm INA: complementary folded-cascode first stage
* (N and P input pairs, PMOS/NMOS cascodes, wide-swing NMOS mirror), PMOS common-source
* second stage, Miller C_c (cap_cmim) with a triode-PMOS nulling resistor; self-biased
* beta-multiplier reference (rppd resistor) with start-up. IHP SG13G2 hv devices, 3.3 V.
* pins: inp inn out vdd vss (no bias pin: the reference is internal)
* I_ref 2 uA; C_c 19.51 pF; gate area 6057 um^2 (+447 dummies), MIM 13005 um^2
.subckt opamp_ln inp inn out vdd vss
* MB1: beta-multiplier diode (unit)
XMB1 nb nb vss vss sg13_hv_nmos w=3.795u l=4u ng=1 m=1
* MB2: beta-multiplier K=4
XMB2 pb nb rs vss sg13_hv_nmos w=15.18u l=4u ng=4 m=1
* MB3: PMOS mirror diode (unit)
XMB3 pb pb vdd vdd sg13_hv_pmos w=5.535u l=4.78u ng=1 m=1
* MB4: PMOS mirror (unit)
XMB4 nb pb vdd vdd sg13_hv_pmos w=5.535u l=4.78u ng=1 m=1
* MS1: start-up pull-up (weak, ~0.7 uA)
XMS1A su vss ms1_s1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMS1B ms1_s1 vss ms1_s2 vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMS1C ms1_s2 vss ms1_s3 vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMS1D ms1_s3 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
* MS2: start-up injector
XMS2 pb su nb vss sg13_hv_nmos w=1u l=1u ng=1 m=1
* MS3: start-up pull-down
XMS3 su nb vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1
* MB5: v_cn branch source (1/2 unit)
XMB5 vcn pb vdd vdd sg13_hv_pmos w=2.77u l=4.78u ng=1 m=1
* MB6: v_cn diode (2-device stack)
XMB6A vcn vcn mb6_s1 vss sg13_hv_nmos w=0.3u l=8u ng=1 m=1
XMB6B mb6_s1 vcn vss vss sg13_hv_nmos w=0.3u l=8u ng=1 m=1
* MB7: v_cp branch sink (1/2 unit)
XMB7 vcp nb vss vss sg13_hv_nmos w=1.9u l=4u ng=1 m=1
* MB8: v_cp diode
XMB8 vcp vcp vdd vdd sg13_hv_pmos w=1u l=6.72u ng=1 m=1
* MPT: P-pair tail (13 units, L=4u)
XMPT tp pb vdd vdd sg13_hv_pmos w=60.2u l=4u ng=7 m=1
* MNT: N-pair tail (13 units, L=8u)
XMNT tn nb vss vss sg13_hv_nmos w=98.665u l=8u ng=7 m=1
* MP1: P input pair (inn)
XMP1 fbl inn tp tp sg13_hv_pmos w=421.41u l=1.645u ng=22 m=1
* MP2: P input pair (inp)
XMP2 fbr inp tp tp sg13_hv_pmos w=421.41u l=1.645u ng=22 m=1
* MN1: N input pair (inn), bulk = isolated p-well on tn
XMN1 ftl inn tn tn sg13_hv_nmos w=237.36u l=3.54u ng=12 m=1
* MN2: N input pair (inp), bulk = isolated p-well on tn
XMN2 ftr inp tn tn sg13_hv_nmos w=237.36u l=3.54u ng=12 m=1
* MP3: top source (14 units)
XMP3 ftl pb vdd vdd sg13_hv_pmos w=77.49u l=4.78u ng=14 m=1
* MP4: top source (14 units)
XMP4 ftr pb vdd vdd sg13_hv_pmos w=77.49u l=4.78u ng=14 m=1
* MPC3: PMOS cascode
XMPC3 xl vcp ftl vdd sg13_hv_pmos w=43.41u l=1u ng=6 m=1
* MPC4: PMOS cascode
XMPC4 o1 vcp ftr vdd sg13_hv_pmos w=43.41u l=1u ng=6 m=1
* MNC3: NMOS cascode
XMNC3 xl vcn fbl vss sg13_hv_nmos w=21.3u l=2u ng=4 m=1
* MNC4: NMOS cascode
XMNC4 o1 vcn fbr vss sg13_hv_nmos w=21.3u l=2u ng=4 m=1
* MN3: bottom mirror (diode side)
XMN3A fbl xl mn3_s1 vss sg13_hv_nmos w=24.06u l=7.96u ng=4 m=1
XMN3B mn3_s1 xl vss vss sg13_hv_nmos w=24.06u l=7.96u ng=4 m=1
* MN4: bottom mirror (output side)
XMN4A fbr xl mn4_s1 vss sg13_hv_nmos w=24.06u l=7.96u ng=4 m=1
XMN4B mn4_s1 xl vss vss sg13_hv_nmos w=24.06u l=7.96u ng=4 m=1
* M6: output driver (PMOS CS)
XM6 out o1 vdd vdd sg13_hv_pmos w=33.32u l=1u ng=8 m=1
* M7: output sink (16 units, L=2u)
XM7 out nb vss vss sg13_hv_nmos w=30.4u l=2u ng=16 m=1
* MRZ: nulling resistor (triode)
XMRZ cz vss o1 vdd sg13_hv_pmos w=2.58u l=1u ng=1 m=1
* bias resistor of the beta multiplier (kit rppd, body on vss): 22 bodies in series, as drawn
* (a serpentine); each body carries its two contacted heads (the model's rz), so the heads are counted
XRB1 rs rb_1 vss rppd w=1u l=8.86u
XRB2 rb_1 rb_2 vss rppd w=1u l=8.86u
XRB3 rb_2 rb_3 vss rppd w=1u l=8.86u
XRB4 rb_3 rb_4 vss rppd w=1u l=8.86u
XRB5 rb_4 rb_5 vss rppd w=1u l=8.86u
XRB6 rb_5 rb_6 vss rppd w=1u l=8.86u
XRB7 rb_6 rb_7 vss rppd w=1u l=8.86u
XRB8 rb_7 rb_8 vss rppd w=1u l=8.86u
XRB9 rb_8 rb_9 vss rppd w=1u l=8.86u
XRB10 rb_9 rb_10 vss rppd w=1u l=8.86u
XRB11 rb_10 rb_11 vss rppd w=1u l=8.86u
XRB12 rb_11 rb_12 vss rppd w=1u l=8.86u
XRB13 rb_12 rb_13 vss rppd w=1u l=8.86u
XRB14 rb_13 rb_14 vss rppd w=1u l=8.86u
XRB15 rb_14 rb_15 vss rppd w=1u l=8.86u
XRB16 rb_15 rb_16 vss rppd w=1u l=8.86u
XRB17 rb_16 rb_17 vss rppd w=1u l=8.86u
XRB18 rb_17 rb_18 vss rppd w=1u l=8.86u
XRB19 rb_18 rb_19 vss rppd w=1u l=8.86u
XRB20 rb_19 rb_20 vss rppd w=1u l=8.86u
XRB21 rb_20 rb_21 vss rppd w=1u l=8.86u
XRB22 rb_21 vss vss rppd w=1u l=8.86u
* Miller capacitor (kit MIM): bottom plate (Metal5, MINUS) on the low-impedance out, top plate on cz
XCC1 cz out cap_cmim w=57.02u l=57.02u
XCC2 cz out cap_cmim w=57.02u l=57.02u
XCC3 cz out cap_cmim w=57.02u l=57.02u
XCC4 cz out cap_cmim w=57.02u l=57.02u
* isolated p-well of the N input pair and its dummies (kit isolbox: isosub, NWell, substrate);
* p-well and isolation n-well both on tn, so the large junction is nBuLay-substrate at tn
XISO tn tn vss isolbox l=110.36u w=29.27u
* dummies: one finger each end of every matched row, all terminals on the row's well/bulk net
XDN1 tn tn tn tn sg13_hv_nmos w=39.56u l=3.54u ng=2 m=1
XDP1 tp tp tp tp sg13_hv_pmos w=38.31u l=1.645u ng=2 m=1
XDP3 vdd vdd vdd vdd sg13_hv_pmos w=11.07u l=4.78u ng=2 m=1
XDN3A vss vss vss vss sg13_hv_nmos w=12.03u l=7.96u ng=2 m=1
XDN3B vss vss vss vss sg13_hv_nmos w=12.03u l=7.96u ng=2 m=1
.ends opamp_ln
