.subckt pfd vdd vss ref div up dn

* FLIP-FLOPS
XFFUP up upn ref vdd rstb vdd vss sg13g2_dfrbp_1
XFFDN dn dnn div vdd rstb vdd vss sg13g2_dfrbp_1

* DELAYED RESET
* The reset is held off for a delay cell after both outputs are high, so a small skew
* still gives full-height up and dn pulses and the detector has no dead zone of its own.
XBOTH both up dn vdd vss sg13g2_nand2_1
XDLY rstb both vdd vss sg13g2_dlygate4sd1_1 ; shortest kit delay cell, reset pulse 0.38 to 0.75 ns
Cboth both vss 2f ; wire
Crstb rstb vss 4f ; wire
.ends pfd
