.subckt alrmix_core gp gn glp gln ifp ifn dp dn vdd vss cn0 cn1 cn2 cn3 cn4
* TRANSCONDUCTOR
XM1_1 dp gp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 40 x 3.5/0.35 um (49 um2): 0.7 mA at gm/ID ~14; area for gm flicker (nf at ss_hot), gm/ID kept low for IIP3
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
XM2_1 dn gn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 40 x 3.5/0.35 um (49 um2): 0.7 mA at gm/ID ~14; area for gm flicker (nf at ss_hot), gm/ID kept low for IIP3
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
XRloadp_1 vdd ifp_mid vss sky130_fd_pr__res_high_po w=5.73 l=3.5 ; two series halves of 3.5 um, 542 ohm in all at tt: the drop at ss_cold leaves the quad its headroom, and gain stays above 8 dB at ss_hot and ff_hot; the widest kit width
XRloadp_2 ifp_mid ifp vss sky130_fd_pr__res_high_po w=5.73 l=3.5
XRloadn_1 vdd ifn_mid vss sky130_fd_pr__res_high_po w=5.73 l=3.5 ; as XRloadp
XRloadn_2 ifn_mid ifn vss sky130_fd_pr__res_high_po w=5.73 l=3.5
* NEUTRALIZATION
* Each Cn is a fixed MIM and a five-bit bank on the code cn4..cn0; both halves take the same code.
XCfp gp dn sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75 ; fixed part, 17 fF: leaves the extracted null at code 16 at tt and codes 10 to 20 over the corners, with the cap corner moving only this part
XCfn gn dp sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75 ; as XCfp, mirrored about the axis
* bank from gp to dn
XCup0_1 gp xp0 gp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; unit: gate-source and gate-drain overlap of an off nfet, 0.49 fF/um and within 1.5 % over process and temperature where the MIM moves 18 %; 1.5 um is the 0.74 fF step (2 % of the null)
XSwp0_1 xp0 cn0 dn vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; on the drain side: 1.6 um of lvt a step, 2 pi f Ron C = 0.015 at ss, -40 C, 1.62 V with the drain at its 0.55 V LO peak; its 0.8 fF to cn and 0.6 fF of junction load the drain and the off unit, not the gate
XDcp0 xp0 xp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC path of the node while its switch is off: a fraction of a microamp at 0.5 V even at ff, 105 C, so it steals no drain current when on
XCup1_1 gp xp1 gp vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSwp1_1 xp1 cn1 dn vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDcp1 xp1 xp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCup2_1 gp xp2 gp vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSwp2_1 xp2 cn2 dn vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XDcp2 xp2 xp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCup3_1 gp xp3 gp vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSwp3_1 xp3 cn3 dn vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XDcp3 xp3 xp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCup4_1 gp xp4 gp vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCup4_2 gp xp4 gp vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSwp4_1 xp4 cn4 dn vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XSwp4_2 xp4 cn4 dn vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XDcp4 xp4 xp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bank from gn to dp
XCun0_1 gn xn0 gn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as XCup0_1
XSwn0_1 xn0 cn0 dp vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; as XSwp0_1
XDcn0 xn0 xn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XDcp0
XCun1_1 gn xn1 gn vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSwn1_1 xn1 cn1 dp vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDcn1 xn1 xn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCun2_1 gn xn2 gn vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSwn2_1 xn2 cn2 dp vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XDcn2 xn2 xn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCun3_1 gn xn3 gn vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSwn3_1 xn3 cn3 dp vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XDcn3 xn3 xn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCun4_1 gn xn4 gn vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCun4_2 gn xn4 gn vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSwn4_1 xn4 cn4 dp vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XSwn4_2 xn4 cn4 dp vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XDcn4 xn4 xn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends alrmix_core
