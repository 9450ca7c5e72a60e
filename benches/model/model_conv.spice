model conv: conversion gain of the Verilog-A model at the transistor conv run's conditions
.include benches/package.spice
* The fitted card, written into the run folder.
.include model_card.spice

* SUPPLY AND SOURCES
Vdd vdd 0 {vdd}
Xrf rfp rfn 0 alrmix_rf_port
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
Ndut vdd 0 rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4 alrmix_fit
Ccmp cmp 0 5f

.save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(Vdd)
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
