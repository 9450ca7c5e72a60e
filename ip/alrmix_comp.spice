* StrongARM comparator on the IF pins, with its SR latch and clock gate

.subckt alrmix_comp vdd vss inp inn clk cal out

* Every pfet outside the latch core is 0.25 um long: at 0.15 um the kit's pfet leaks
* about 90 nA/um at ff and 105 C, which alone broke the 1 uA budget with cal low.

* CLOCK GATE
* eval is high only while clk is low and cal is high; with cal low every node sits precharged
XMgate_cal_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XMgate_cal_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet
XMnor_clk_n eval clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulls eval down in < 1 ns
XMnor_cal_n eval calb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the clock leg
XMnor_clk_p norstack clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series pair: eval rises in 0.4 ns at tt into the tail and precharge gates
XMnor_cal_p eval calb norstack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the clock leg

* TAIL
XMtail tail eval vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; limits the pair current at a high common mode: 4/0.15 left 1.92 mV offset sigma at tt, vdd - 0.35 V; decision 7.3 ns at ss_cold, 0.75 V

* INPUT PAIR
* 8 fingers of 6.5 x 0.5 um a side, W*L 26 um2. At 13 um2 the comparator alone showed an offset
* sigma of 3.4 mV at ss_cold and a 1.27 V common mode, where the pair runs at a large overdrive.
XMinp_a p inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; finger 1 of 8
XMinp_b p inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinp_c p inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinp_d p inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinp_e p inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinp_f p inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinp_g p inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinp_h p inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinn_a q inn tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; finger 1 of 8
XMinn_b q inn tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinn_c q inn tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinn_d q inn tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinn_e q inn tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinn_f q inn tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinn_g q inn tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMinn_h q inn tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58

* LATCH
* x falls when inp is above inn
XMlatch_xn_a x y p vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2 x 2.5/0.6: a VT step here reaches the input divided by only ~4.5, so 1/0.3 added ~2.8 mV sigma
XMlatch_xn_b x y p vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMlatch_yn_a y x q vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as x side
XMlatch_yn_b y x q vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMlatch_xp x y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the high side; a 10 mV VT step here moved the trip point 0.04 mV
XMlatch_yp y x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as x side

* PRECHARGE
XMpre_p p eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; resets p well within the 25 ns high phase
XMpre_q q eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as p
XMpre_x x eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as p
XMpre_y y eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as p

* ISOLATION
* x and y see only these inverters, whose load does not depend on the stored state;
* a NAND gate on x directly fed the state back through its Miller capacitance and
* held the old decision at ff, 105 C and a 1.63 V common mode
XMiso_x1n xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter: least load on x
XMiso_x1p xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet
XMiso_x2n set_n xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XMiso_x2p set_n xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet
XMiso_y1n yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as x side
XMiso_y1p yb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as x side
XMiso_y2n reset_n yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as x side
XMiso_y2p reset_n yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as x side

* SR LATCH
* NAND pair: set_n low sets, reset_n low resets, both high (precharge) holds
XMset_xn set_stack set_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair at 2x minimum
XMset_fn state state_b set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as above
XMset_xp state set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the nfet: 1:1 NAND
XMset_fp state state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as above
XMreset_yn reset_stack reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of the set gate
XMreset_fn state_b state reset_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as above
XMreset_yp state_b reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as above
XMreset_fp state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as above

* OUTPUT BUFFER
* two inverters from state, and a twin load on state_b, so the latch is loaded evenly
XMbuf1_n outb state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XMbuf1_p outb state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet
XMbuf2_n out outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives 10 fF and the line to the logic
XMbuf2_p out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x the nfet
XMtwin_n twin state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load twin of buf1
XMtwin_p twin state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load twin of buf1

.ends alrmix_comp
