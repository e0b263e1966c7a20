* ----------------------------------------------------------------------------
* wien_amp_fingers.spice   first stage in the form of an extraction
* ----------------------------------------------------------------------------
.subckt wien_amp VDD VSS INP INN OUT VBP
X0 D2 INP TAIL TAIL sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.86u l=1u
X1 TAIL INP D2 TAIL sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.86u
+ l=1u
X2 D1 INN TAIL TAIL sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.86u l=1u
X3 TAIL INN D1 TAIL sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.86u l=1u
X4 TAIL TAIL TAIL TAIL sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.86u l=1u
X5 D1 D1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.25u l=4u
X6 VSS D1 D1 VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.25u l=4u
X7 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.25u l=4u
C0 D2 VSS 1.2f
.ends
