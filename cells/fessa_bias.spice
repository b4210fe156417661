* ----------------------------------------------------------------------------
* fessa_bias.spice  resistor-referenced tail bias for the amplifiers
* ----------------------------------------------------------------------------

.subckt fessa_bias vbias vdd vss

* reference current
XR1 vdd vbias vss sky130_fd_pr__res_high_po_0p35 l=195  $ about 195 kohm, 5 uA at tt

* diode
XM1 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same unit as the amplifier tails

* decoupling
XC1 vbias vss sky130_fd_pr__cap_mim_m3_1 w=22.00 l=22.00  $ about 1 pF, holds vbias when eight tails switch at once

.ends fessa_bias
