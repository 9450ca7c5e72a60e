conv: conversion gain and supply power, whole circuit
.include benches/package.spice
.include ip/alrmix_rfcouple.spice
.include ip/alrmix_locouple.spice
.include ip/alrmix_core.spice
.include ip/alrmix_bias.spice
.include ip/alrmix_dac.spice
.include ip/alrmix_comp.spice
.include ip/alrmix.spice

* Available RF power from 100 ohm differential: emf = sqrt(8 * 100 ohm * P).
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

* The decision latch has no reset: start it in one state, not at its balanced midpoint. The first name
* is the schematic top's, the second the extracted macro's; ngspice passes over the one that is absent.
.nodeset v(xdut.xcomp.state)=0 v(xdut.xcomp_state)=0

.save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(Vdd)
.control
set num_threads=1
tran 10p 300n 0 10p
let ifd = v(ifp)-v(ifn)
let rfd = v(rfp)-v(rfn)
let vsup = v(vdd)
let isup = i(Vdd)
wrdata conv.txt ifd rfd vsup isup

* IF common mode against the comparator's window (0.75 V to vdd - 0.25 V)
let ifcm = (v(ifp)+v(ifn))/2
meas tran if_cm_v avg ifcm from=200n to=300n
let if_headroom_v = v(vdd)[0] - if_cm_v
print if_headroom_v
.endc
.end
