.subckt alrmix_quad dp dn lop lon vlo ifp ifn vdd vss
* LO COUPLING
XClp lop glp sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF: > 10 x the 2 switch gates, LO reaches them at > 90 %
XCln lon gln sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; as XClp
XRgp vlo glp vss sky130_fd_pr__res_high_po w=0.35 l=19.5 ; 20 kohm: 1/(2 pi Rl Cl) = 4 MHz, far below the LO
XRgn vlo gln vss sky130_fd_pr__res_high_po w=0.35 l=19.5 ; as XRgp
* SWITCHING QUAD
XM3a ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 4 x 5/0.15 um: fast switch, ~0.2 V overdrive at 0.7 mA
XM3b ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3c ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3d ifp glp dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4a ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 4 x 5/0.15 um: fast switch, ~0.2 V overdrive at 0.7 mA
XM4b ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4d ifn gln dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5a ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 4 x 5/0.15 um: fast switch, ~0.2 V overdrive at 0.7 mA
XM5b ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5c ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5d ifp gln dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6a ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 4 x 5/0.15 um: fast switch, ~0.2 V overdrive at 0.7 mA
XM6b ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6c ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6d ifn glp dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* LOADS
XRloadp vdd ifp vss sky130_fd_pr__res_high_po w=5.73 l=13.7 ; 850 ohm: drop <= 0.55 V, 78 um2 for sigma(dR/R) <= 0.5 %
XRloadn vdd ifn vss sky130_fd_pr__res_high_po w=5.73 l=13.7 ; as XRloadp
* WIRE ESTIMATES
Cwglp glp vss 6f ; wire estimate
Cwgln gln vss 6f ; wire estimate
Cwifp ifp vss 20f ; wire estimate, loads and DAC
Cwifn ifn vss 20f ; wire estimate
.ends alrmix_quad
