.subckt alrmix_core_bare gp gn glp gln ifp ifn dp dn vdd vss
* TRANSCONDUCTOR
XM1_1 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 40 x 3.5/0.35 um (49 um2): 0.98 mA a side at gm/ID 12.5 at tt (runs/op.txt); area for gm flicker (nf at ss_hot), gm/ID kept low for IIP3
XM1_2 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_3 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_4 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_5 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_6 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_7 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_8 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_9 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_10 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_11 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_12 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_13 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_14 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_15 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_16 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_17 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_18 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_19 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_20 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_21 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_22 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_23 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_24 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_25 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_26 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_27 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_28 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_29 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_30 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_31 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_32 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_33 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_34 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_35 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_36 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_37 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_38 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_39 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1_40 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_1 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 40 x 3.5/0.35 um (49 um2): 0.98 mA a side at gm/ID 12.5 at tt (runs/op.txt); area for gm flicker (nf at ss_hot), gm/ID kept low for IIP3
XM2_2 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_3 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_4 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_5 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_6 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_7 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_8 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_9 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_10 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_11 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_12 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_13 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_14 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_15 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_16 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_17 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_18 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_19 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_20 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_21 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_22 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_23 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_24 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_25 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_26 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_27 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_28 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_29 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_30 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_31 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_32 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_33 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_34 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_35 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_36 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_37 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_38 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_39 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2_40 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* SWITCHING QUAD
XM3a ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 8 x 5/0.15 um: low source impedance, so the gm drains carry less RF and LO ripple
XM3b ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3c ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3d ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3e ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3f ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3g ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3h ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4a ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 8 x 5/0.15 um: low source impedance, so the gm drains carry less RF and LO ripple
XM4b ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4d ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4e ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4f ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4g ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4h ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5a ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 8 x 5/0.15 um: low source impedance, so the gm drains carry less RF and LO ripple
XM5b ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5c ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5d ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5e ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5f ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5g ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5h ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6a ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 8 x 5/0.15 um: low source impedance, so the gm drains carry less RF and LO ripple
XM6b ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6c ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6d ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6e ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6f ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6g ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6h ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* LOADS
XRloadp_1 vdd ifp_mid vss sky130_fd_pr__res_high_po w=5.73 l=3.65 ; two series halves of 3.65 um, 549 ohm in all at tt (kit model): the drop at ss_cold leaves the quad its headroom, and the extracted macro keeps 8 dB at ff_hot (notes/macro-gain-ff-hot.md); the widest kit width
XRloadp_2 ifp_mid ifp vss sky130_fd_pr__res_high_po w=5.73 l=3.65
XRloadn_1 vdd ifn_mid vss sky130_fd_pr__res_high_po w=5.73 l=3.65 ; as XRloadp
XRloadn_2 ifn_mid ifn vss sky130_fd_pr__res_high_po w=5.73 l=3.65
.ends alrmix_core_bare
