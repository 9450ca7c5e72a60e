* RF SOURCE
* Each side: half the differential EMF, 50 ohm, 2 nH bond wire with 1.54 ohm (Q 20 at 2.45 GHz), 75 fF pad.
* -30 dBm available from 100 ohm differential is 28.3 mV peak differential EMF.
.subckt alrmix_rf_port padp padn vss emf=28.3m freq=2.45g noisy=1 acmag=0
Vep ep vss dc 0 sin(0 {emf/2} {freq}) ac {acmag/2}
Ven en vss dc 0 sin(0 {-emf/2} {freq}) ac {acmag/2} 180
Rsp ep sp 50 noisy={noisy}
Rsn en sn 50 noisy={noisy}
Lbp sp bp 2n
Lbn sn bn 2n
Rbp bp padp 1.54
Rbn bn padn 1.54
Cpp padp vss 75f
Cpn padn vss 75f
.ends alrmix_rf_port

* LO SOURCE
* 0 dBm available from 100 ohm differential is 0.894 V peak differential EMF.
.subckt alrmix_lo_port padp padn vss emf=0.894 freq=2.44g
Vep ep vss dc 0 sin(0 {emf/2} {freq})
Ven en vss dc 0 sin(0 {-emf/2} {freq})
Rsp ep padp 50
Rsn en padn 50
Cpp padp vss 75f
Cpn padn vss 75f
.ends alrmix_lo_port

* IF LOAD
.subckt alrmix_if_load ifp ifn vss
Clp ifp vss 1p
Cln ifn vss 1p
.ends alrmix_if_load

* LOGIC LEVEL
* A held control input: the logic's output stage modelled as 50 ohm to a level.
.subckt alrmix_level out vss level=0
Vl l vss dc {level}
Rl l out 50
.ends alrmix_level

* BANK CODE
* The neutralizing bank's five bits held at a code, each through alrmix_level; cn4 is the MSB.
* cn_code is the tt best code of the extracted core, which every deck holds unless it sets its own.
.param cn_code=15
.subckt alrmix_bank_code cn0 cn1 cn2 cn3 cn4 vss code=16
X0 cn0 vss alrmix_level level={vdd*(code-2*floor(code/2))}
X1 cn1 vss alrmix_level level={vdd*(floor(code/2)-2*floor(code/4))}
X2 cn2 vss alrmix_level level={vdd*(floor(code/4)-2*floor(code/8))}
X3 cn3 vss alrmix_level level={vdd*(floor(code/8)-2*floor(code/16))}
X4 cn4 vss alrmix_level level={vdd*(floor(code/16)-2*floor(code/32))}
.ends alrmix_bank_code
