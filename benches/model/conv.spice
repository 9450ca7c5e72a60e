model conv: conversion gain of the whole circuit on transistors, beside the model's
.include benches/package.spice
.include ip/alrmix_rfcouple.spice
.include ip/alrmix_locouple.spice
.include ip/alrmix_core.spice
.include ip/alrmix_bias.spice
.include ip/alrmix_dac.spice
.include ip/alrmix_comp.spice
.include ip/alrmix.spice

* The conv bench's sources, levels and step. The window is one IF period after a 20 ns settle, not the
* conv bench's 200 ns: at every corner the gain then lies within 0.002 dB of the conv bench's
* (notes/model-run-time.md).
.param rf_dbm=-30

* SUPPLY AND SOURCES
Vdd vdd 0 {vdd}
Xrf rfp rfn 0 alrmix_rf_port emf={sqrt(0.8*pow(10,rf_dbm/10))}
Xlo lop lon 0 alrmix_lo_port
Xif ifp ifn 0 alrmix_if_load

* CONTROL HELD: code 32, cal and pre low, clock low
Xd0 d0 0 alrmix_level level=0
Xd1 d1 0 alrmix_level level=0
Xd2 d2 0 alrmix_level level=0
Xd3 d3 0 alrmix_level level=0
Xd4 d4 0 alrmix_level level=0
Xd5 d5 0 alrmix_level level={vdd}
Xclk clk 0 alrmix_level level=0
Xcal cal 0 alrmix_level level=0
Xpre pre 0 alrmix_level level=0

Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
Xdut vdd 0 rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp cmp 0 5f

* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xdut.xcomp.state)=0

.save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(Vdd)
* KLU in place of Sparse 1.3: the figures of run J to within 0.004 dB, in less time (run K,
* notes/ci-run-time.md). The noise decks keep Sparse 1.3, since ngspice has no .noise under KLU.
.options klu

.control
set num_threads=1
tran 10p 120n 0 10p
let ifd = v(ifp)-v(ifn)
let rfd = v(rfp)-v(rfn)
let vsup = v(vdd)
let isup = i(Vdd)
wrdata conv.txt ifd rfd vsup isup
.endc
.end
