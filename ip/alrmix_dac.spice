.subckt alrmix_dac vdd vss vbp d0 d1 d2 d3 d4 d5 cal ifp ifn
* BIT DRIVERS
XMI0ap dn0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter: a switch gate is < 30 fF
XMI0an dn0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0bp dp0 dn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI0bn dp0 dn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1ap dn1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1an dn1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1bp dp1 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1bn dp1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2ap dn2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2an dn2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2bp dp2 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2bn dp2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3ap dn3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3an dn3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3bp dp3 dn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3bn dp3 dn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4ap dn4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI4an dn4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4bp dp4 dn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI4bn dp4 dn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5ap dn5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI5an dn5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5bp dp5 dn5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI5bn dp5 dn5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMICap caln cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICan caln cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMICbp calp caln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICbn calp caln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 0
XMU0a s0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78 ; unit source, 1.33 x the bias core's 8/2 finger: Iu ~2.7 uA gives an LSB 2·Iu·RL near 2.9 mV with the 549 ohm loads at tt; 21 um2 for matching
XMSP0 ifp dn0 s0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.5 um: width in step with the bit current, equal drop across bits
XMSN0 ifn dp0 s0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XMSP0

* BIT 1
XMU1a s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78 ; 2 units
XMU1b s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMSP1 ifp dn1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um: width in step with the bit current, equal drop across bits
XMSN1 ifn dp1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMSP1

* BIT 2
XMU2a s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78 ; 4 units
XMU2b s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU2c s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU2d s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMSP2 ifp dn2 s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: width in step with the bit current, equal drop across bits
XMSN2 ifn dp2 s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMSP2

* BIT 3
XMU3a s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78 ; 8 units
XMU3b s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU3c s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU3d s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU3e s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU3f s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU3g s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU3h s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMSP3 ifp dn3 s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um: width in step with the bit current, equal drop across bits
XMSN3 ifn dp3 s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XMSP3

* BIT 4
XMU4a s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78 ; 16 units
XMU4b s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4c s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4d s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4e s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4f s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4g s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4h s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4i s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4j s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4k s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4l s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4m s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4n s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4o s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU4p s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMSP4 ifp dn4 s4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um: width in step with the bit current, equal drop across bits
XMSN4 ifn dp4 s4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XMSP4

* BIT 5
XMU5a s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78 ; 32 units
XMU5b s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5c s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5d s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5e s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5f s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5g s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5h s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5i s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5j s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5k s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5l s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5m s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5n s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5o s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5p s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5q s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5r s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5s s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5t s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5u s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5v s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5w s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5x s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5y s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5z s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5aa s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5ab s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5ac s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5ad s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5ae s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMU5af s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMSP5 ifp dn5 s5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 16 um: width in step with the bit current, equal drop across bits
XMSN5 ifn dp5 s5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as XMSP5

* HALF-LSB CELL
XMUH sh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=2 ad=3.074 as=3.074 pd=21.78 ps=21.78 ; one unit: half an LSB of differential IF
XMSH ifn caln sh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; into ifn while cal is high
XMSD vss calp sh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; to vss while cal is low: vbp sees a constant load

.ends alrmix_dac
