.subckt alrmix_core gp gn glp gln ifp ifn dp dn vdd vss cn0 cn1 cn2 cn3 cn4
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
* NEUTRALIZATION
* Each Cn is a fixed MIM and a five-bit bank on the code cn4..cn0; both halves take the same code.
XCfp gp dn sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87 ; fixed part, 18.6 fF: the extracted null lies at code 15 at tt, so the bank reaches 22 % of the null either side, and at codes 9 to 21 over the corners (runs/cn-table.txt)
XCfn gn dp sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87 ; as XCfp, mirrored about the axis
* bank from gp to dn
XCup0_1 gp xp0 gp vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; unit: gate-source and gate-drain overlap of an off nfet, 0.49 fF/um and within 1.5 % over process and temperature where the MIM moves 18 %; 1.1 um is the 0.54 fF step (1.5 % of the null), so 31 steps span 47 % of it
XSwp0_1 xp0 kp0 dn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; on the drain side: 1.2 um of lvt a step; at ss, -40 C, 1.62 V with the drain at its LO peak (0.56 V while converting) an lvt switch has 2.1 kohm um, so 2 pi f Ron C = 0.014; its junctions load the drain and the off unit, not the gate
XRkp0 cn0 kp0 vss sky130_fd_pr__res_high_po w=0.35 l=9 ; gates fed through 9.7 kohm (tt): the on channel rides on the drain, so its gate capacitance no longer loads dn at 2.45 GHz (omega R C = 5.2 for the 35 fF of bit 4)
XDcp0 xp0 xp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC path of the node while its switch is off: 0.16 uA at 0.5 V at ff, 105 C, so an on bit steals no drain current
XCup1_1 gp xp1 gp vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2 steps
XSwp1_1 xp1 kp1 dn vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 2 steps
XRkp1 cn1 kp1 vss sky130_fd_pr__res_high_po w=0.35 l=9
XDcp1 xp1 xp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCup2_1 gp xp2 gp vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; 4 steps
XSwp2_1 xp2 kp2 dn vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; 4 steps
XRkp2 cn2 kp2 vss sky130_fd_pr__res_high_po w=0.35 l=9
XDcp2 xp2 xp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCup3_1 gp xp3 gp vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 ; 8 steps
XSwp3_1 xp3 kp3 dn vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 ; 8 steps
XRkp3 cn3 kp3 vss sky130_fd_pr__res_high_po w=0.35 l=9
XDcp3 xp3 xp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCup4_1 gp xp4 gp vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; 4 um over 16 steps: each unit of the lower bits carries its own edge and node capacitance, which the extracted carry from code 15 to 16 showed as 3 steps
XCup4_2 gp xp4 gp vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
XSwp4_1 xp4 kp4 dn vss sky130_fd_pr__nfet_01v8_lvt w=11.7 l=0.15 ad=3.393 as=3.393 pd=23.98 ps=23.98 ; widened with bit 4's units, so Ron C stays that of one step
XSwp4_2 xp4 kp4 dn vss sky130_fd_pr__nfet_01v8_lvt w=11.7 l=0.15 ad=3.393 as=3.393 pd=23.98 ps=23.98
XRkp4 cn4 kp4 vss sky130_fd_pr__res_high_po w=0.35 l=9
XDcp4 xp4 xp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bank from gn to dp
XCun0_1 gn xn0 gn vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; as XCup0_1
XSwn0_1 xn0 kn0 dp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; as XSwp0_1
XRkn0 cn0 kn0 vss sky130_fd_pr__res_high_po w=0.35 l=9 ; as XRkp0
XDcn0 xn0 xn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XDcp0
XCun1_1 gn xn1 gn vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XSwn1_1 xn1 kn1 dp vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XRkn1 cn1 kn1 vss sky130_fd_pr__res_high_po w=0.35 l=9
XDcn1 xn1 xn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCun2_1 gn xn2 gn vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XSwn2_1 xn2 kn2 dp vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XRkn2 cn2 kn2 vss sky130_fd_pr__res_high_po w=0.35 l=9
XDcn2 xn2 xn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCun3_1 gn xn3 gn vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18
XSwn3_1 xn3 kn3 dp vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XRkn3 cn3 kn3 vss sky130_fd_pr__res_high_po w=0.35 l=9
XDcn3 xn3 xn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCun4_1 gn xn4 gn vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
XCun4_2 gn xn4 gn vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
XSwn4_1 xn4 kn4 dp vss sky130_fd_pr__nfet_01v8_lvt w=11.7 l=0.15 ad=3.393 as=3.393 pd=23.98 ps=23.98
XSwn4_2 xn4 kn4 dp vss sky130_fd_pr__nfet_01v8_lvt w=11.7 l=0.15 ad=3.393 as=3.393 pd=23.98 ps=23.98
XRkn4 cn4 kn4 vss sky130_fd_pr__res_high_po w=0.35 l=9
XDcn4 xn4 xn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends alrmix_core
