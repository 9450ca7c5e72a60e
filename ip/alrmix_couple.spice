.subckt alrmix_couple rfp rfn lop lon vbg vlo pre gp gn glp gln vss
* INPUT COUPLING
XCcp rfp gp sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF: keeps Rb noise below half the source's at 1 MHz
XCcn rfn gn sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF: as XCcp
* GATE SHUNT
XCgp gp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.29 pF: the gm drains' LO ripple reaches the gates as common mode through Cgd and Cn, and this divides it down (+1 dB IIP3 for -0.4 dB gain)
XCgn gn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; as XCgp
* GATE BIAS
XRbp vbg gp vss sky130_fd_pr__res_high_po w=0.35 l=220 ; 220 kohm typ, >= 200 kohm at low res: noise (see Cc)
XRbn vbg gn vss sky130_fd_pr__res_high_po w=0.35 l=220 ; as XRbp
XSbp_1 gp pre vbg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 x 4 um: at 0.8 V the body effect leaves ~0.8 V of drive at ss_cold; 2 um left them 10 mV short of vbg 3 us after the ramp
XSbp_2 gp pre vbg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSbp_3 gp pre vbg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSbp_4 gp pre vbg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSbp_5 gp pre vbg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSbn_1 gn pre vbg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XSbp
XSbn_2 gn pre vbg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSbn_3 gn pre vbg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSbn_4 gn pre vbg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSbn_5 gn pre vbg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* LO COUPLING
XClp lop glp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF: with XCsp sets the LO at the switch gates to ~0.28 V peak
XCln lon gln sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; as XClp
XCsp glp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF divider: the full 0.44 V drives the on switches into triode at ss_hot
XCsn gln vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; as XCsp
XRgp vlo glp vss sky130_fd_pr__res_high_po w=0.35 l=19.5 ; 20 kohm: 1/(2 pi Rl (Cl + Cs)) = 5 MHz, far below the LO
XRgn vlo gln vss sky130_fd_pr__res_high_po w=0.35 l=19.5 ; as XRgp
.ends alrmix_couple
