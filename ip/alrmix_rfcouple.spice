.subckt alrmix_rfcouple rfp rfn vbg pre gp gn vss
* INPUT COUPLING
* The top plate is on the gate and the m3 bottom plate on the pad. The bottom plate's 0.15 pF to substrate (extracted) then
* lies across the 50 ohm source, which holds it; on the gate, which only Rb holds below the band, it would let
* substrate noise from the clocked blocks in.
XCcp_1 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; eleven of the kit's largest unit (30 um) make 20.05 pF: keeps Rb noise below half the source's at 1 MHz
XCcp_2 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp_3 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp_4 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp_5 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp_6 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp_7 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp_8 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp_9 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp_10 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp_11 gp rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_1 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; as XCcp
XCcn_2 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_3 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_4 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_5 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_6 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_7 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_8 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_9 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_10 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_11 gn rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* GATE SHUNT
XCgp gp vss sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 ; 0.26 pF: divides down the LO ripple that Cgd and Cn carry from the gm drains to the gates as common mode; 0.29 pF gave at most 0.07 dB more IIP3 and 0.15 dB more nf at ss_hot; bottom plate on vss
XCgn gn vss sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 ; as XCgp
* GATE BIAS
XRbp vbg gp vss sky130_fd_pr__res_high_po w=0.35 l=220 ; 220 kohm typ, >= 200 kohm at low res: noise (see Cc); drawn as eleven 20 um segments, whose heads add 4%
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
.ends alrmix_rfcouple
