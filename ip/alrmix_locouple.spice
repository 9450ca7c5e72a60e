.subckt alrmix_locouple lop lon vlo glp gln vss
* LO COUPLING
* The top plate is on the pad and the m3 bottom plate on the switch gate. The gate already carries Cs to vss, so
* the plate's capacitance to substrate only joins the divider (34 fF with the leaf's wiring, extracted, 7 % of
* Cs), and the pad does not drive the substrate at the LO's full swing.
XClp lop glp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF: with XCsp sets the LO at the switch gates to ~0.27 V peak into the quad's 0.1 pF (lo_gate_drive)
XCln lon gln sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; as XClp
* Cs is 24 x 9.35 um rather than 15 um square, so it fits under Cl in the leaf's 40 um height. Its area and
* perimeter give the square's 461 fF at tt within 0.1 fF, and within 0.25 % at cap high and low.
XCsp glp vss sky130_fd_pr__cap_mim_m3_1 w=24 l=9.35 ; 0.45 pF divider: the full 0.44 V drives the on switches into triode at ss_hot; bottom plate on vss
XCsn gln vss sky130_fd_pr__cap_mim_m3_1 w=24 l=9.35 ; as XCsp
* GATE BIAS
XRgp vlo glp vss sky130_fd_pr__res_high_po w=0.35 l=19.5 ; 20 kohm: 1/(2 pi Rl (Cl + Cs)) = 5 MHz, far below the LO
XRgn vlo gln vss sky130_fd_pr__res_high_po w=0.35 l=19.5 ; as XRgp
.ends alrmix_locouple
