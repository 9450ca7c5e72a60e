gm pair DC sweep for three gate lengths
* One 3 um finger at each length, drain at the gm drain's 0.45 V. meas.pair scales to the finger
* count that gives 0.7 mA at gm/ID 13 and derives gain, fT and the pair's IIP3.
.param lg=0.3 vgate=0.75
Vg g 0 {vgate} ac 1
Vd d 0 0.45
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=3 l={lg} ad=0.87 as=0.87 pd=6.58 ps=6.58
.control
set num_threads=1
set wr_singlescale
foreach length 0.3 0.4 0.5
  alterparam lg=$length
  reset
  dc Vg 0.55 1.0 0.001
  let id = -i(Vd)
  let gmv = deriv(id)
  let ratio = gmv/id
  meas dc vbias when ratio=13
  wrdata gm_sweep_l$length id
  set vbset = $&vbias
  alterparam vgate=$vbset
  reset
  ac lin 1 100meg 100meg
  let cgg = imag(-i(Vg))/(2*pi*100e6)
  let cgg_ff = real(cgg)*1e15
  echo "cgg_ff_$length = $&cgg_ff"
  echo "vbias_$length = $vbset"
  destroy all
end
.endc
.end
