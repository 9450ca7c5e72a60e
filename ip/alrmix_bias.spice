.subckt alrmix_bias vdd vss vbg vlo vbp
* CONSTANT-GM CORE
XMP1a vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 7 x 8/2 um, diode: a DAC unit (10.6/2 um) mirrors 1.33/7 of the core current, LSB <= 5.5 mV at ff_hot, 64 Iu <= 0.18 mA at tt
XMP1b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1c vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1d vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1e vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1f vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1g vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2a ng vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 7 x unit: mirrors the core current into MN1
XMP2b ng vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2c ng vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2d ng vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2e ng vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2f ng vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2g ng vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; W/L and Rs set the core current: 14.2 uA at tt, 28 uA/um at gm/ID 6.7 and gm·Rs 0.79 (op at tt); it copies no gm finger, which runs near 6.4 uA/um
XMN2a vbp ng ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; K = 4: gm(MN1) = 1/Rs in square law
XMN2b vbp ng ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2c vbp ng ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2d vbp ng ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=35 ; Rs: sets gm of MN1

* START-UP
XMS1 sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up: < 1 uA once the core runs
XMS2 sx ng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; senses the core: ng above Vth pulls sx low
XMS3 vbp sx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls vbp down hard while the core is off: the PMOS gates (~19 pF) follow vdd up the ramp, and 0.42/1 took 0.6 us to start the core at ss_hot

* THRESHOLD LOOP
XMT1 vbt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt diode in weak inversion: leaves MTB 0.2 V of drain at ss_cold, 1.62 V
XMT2 vty vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirrors the loop current into MTA
XMTA vty vtx vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; its Vgs across Rt sets the loop current: Vgs/Rt is within 1 % of tt at ss_cold and ff_hot
XMTB vbt vty vtx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; follower: forces MTA's Vgs across Rt
XRt vtx vss vss sky130_fd_pr__res_high_po w=0.35 l=60 ; 9.4 uA at tt
XCty vty vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF: the loop's dominant pole

* THRESHOLD LOOP START-UP
XMS4 sy vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/20 um weak pull-up: well under 1 uA into XMS5 once the loop runs
XMS5 sy vty vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; senses the loop: vty near 1 V pulls sy low against XMS4 at every corner; an lvt sensor on vtx (0.63 V there) left it high at ss_cold
XMS6 vbt sy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls vbt down while the loop is off; with 1/0.15 um the loop runs within the 1 us reset after a 100 ns ramp (powerup)

* GM REPLICA
XMP3_1 vbg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 x unit: the constant-gm share of the replica's feed, 16 uA at tt; it keeps some of the gain's tracking of RL/Rs
XMP3_2 vbg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3_3 vbg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3_4 vbg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3_5 vbg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3_6 vbg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3_7 vbg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3_8 vbg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP5_1 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 13 x the threshold loop's unit: 122 uA at tt and at ss_cold, where a constant-gm feed falls to 61 % and leaves the pair near weak inversion (IIP3)
XMP5_2 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_3 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_4 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_5 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_6 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_7 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_8 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_9 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_10 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_11 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_12 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5_13 vbg vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC vbg vlo nrd vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; quad finger for the replica's current at about the quad's density: holds nrd near the gm drain voltage. At 12 um it sat at the edge of triode at ff_hot and every DC point there needed gmin stepping
XMRa nrd vbg vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 6 gm fingers at about 23 uA each, drain at the gm drain voltage (DIBL)
XMRb nrd vbg vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMRc nrd vbg vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMRd nrd vbg vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMRe nrd vbg vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMRf nrd vbg vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58

* SWITCH REPLICA
XMP6_1 vlo vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 2 x the threshold loop's unit, about half of the replica's 41 uA at tt
XMP6_2 vlo vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRv vlo vdd vss sky130_fd_pr__res_high_po w=0.35 l=22 ; 22 kohm from vdd for the other half: vlo follows vdd and the switch's Vgs each about half-way, so vdd - vlo >= 0.32 V at 1.62 V; the loop's feed alone left 0.225 V at ss, -40 C, res low
XMWa vlo vlo nsw vss sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; two of them at 15 uA/um, 1.2 x the quad's density at rest: vlo = Vgs(switch) + ~0.43 V
XMWb vlo vlo nsw vss sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
XRd nsw vss vss sky130_fd_pr__res_high_po w=1.41 l=45.6 ; 11 kohm: the gm drains sit at 0.47 V at tt, 0.38 V at ss, -40 C (the least) and 0.56 V at ff, 105 C; the lvt diode it replaces sat at 0.58 V at ss_cold and took the quad's headroom there

* DECOUPLING
XCbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF
XClo vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF: half the first cut's 2 pF, so vlo settles within the reset; the differential LO cancels at vlo, only its common mode reaches it
XCbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF against DAC kickback

.ends alrmix_bias
