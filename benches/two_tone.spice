* TWO-TONE RF SOURCE
* The package's RF port with a second tone in series on each side.
.subckt alrmix_rf_two_tone padp padn vss emf=28.3m freq1=2.450g freq2=2.451g
Vep1 ep1 vss dc 0 sin(0 {emf/2} {freq1})
Vep2 ep ep1 dc 0 sin(0 {emf/2} {freq2})
Ven1 en1 vss dc 0 sin(0 {-emf/2} {freq1})
Ven2 en en1 dc 0 sin(0 {-emf/2} {freq2})
Rsp ep sp 50
Rsn en sn 50
Lbp sp bp 2n
Lbn sn bn 2n
Rbp bp padp 1.54
Rbn bn padn 1.54
Cpp padp vss 75f
Cpn padn vss 75f
.ends alrmix_rf_two_tone
