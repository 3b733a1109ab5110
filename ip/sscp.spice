.subckt sscp vdd vss vs_p vs_n pul ib en vctrl

* BIAS AND ENABLE
XMIB ib ib vss vss sg13_lv_nmos w=16u l=1u ng=8 ; 10 uA diode, twice each tail
XIEN enb en vdd vss sg13g2_inv_1
XMEN ib en nb vss sg13_lv_nmos w=1u l=0.13u ; passes the diode gate to the tails
XMOFF nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds every mirror off while en is low

* CASCODE BIAS
XMNB pbr nb vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 5 uA
XRP pg pbr vss rppd w=0.5u l=58u ; about 30 kohm, sets the PMOS mirror Vds near 150 mV
XMPD pg pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; same density as the PMOS cascodes
XMPB ncr pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; 5 uA into the NMOS cascode bias
XRN ncr ng vss rppd w=0.5u l=58u ; about 30 kohm
XMND ng ng vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; same density as the NMOS cascodes

* DEGENERATED PAIR
XMT1 s1 nb vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 5 uA tail, wide for a low saturation voltage
XMT2 s2 nb vss vss sg13_lv_nmos w=8u l=1u ng=4
XM1 d1 vs_p s1 vss sg13_lv_nmos w=4u l=0.5u ng=2 ; weak inversion keeps Vgs low for the tails
XM2 d2 vs_n s2 vss sg13_lv_nmos w=4u l=0.5u ng=2
XRS s1 s2 vss rppd w=0.5u l=165u ; about 86 kohm, sets gm near 10 uS with k = 1/2

* PMOS LOADS
XMP1 x1 d1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMP1C d1 pbr x1 vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMP2 x2 d2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMP2C d2 pbr x2 vdd sg13_lv_pmos w=4u l=0.5u ng=2

* OUTPUT MIRRORS
XMP3 x3 d1 vdd vdd sg13_lv_pmos w=2u l=1u ; half of I1 sourced
XMP3C op pbr x3 vdd sg13_lv_pmos w=2u l=0.5u
XMP4 x4 d2 vdd vdd sg13_lv_pmos w=2u l=1u ; half of I2 into the NMOS mirror
XMP4C n3 pbr x4 vdd sg13_lv_pmos w=2u l=0.5u
XMN3C n3 ncr y3 vss sg13_lv_nmos w=2u l=0.5u
XMN3 y3 n3 vss vss sg13_lv_nmos w=2u l=1u
XMN4C on ncr y4 vss sg13_lv_nmos w=2u l=0.5u
XMN4 y4 n3 vss vss sg13_lv_nmos w=2u l=1u ; half of I2 sunk

* STEERING
XAND pulon pul en vdd vss sg13g2_and2_1
XNAND pulonb pul en vdd vss sg13g2_nand2_1
XSP1 op pulonb vctrl vdd sg13_lv_pmos w=0.3u l=0.13u ; small to limit injection into vctrl
XSP2 op pulon dump vdd sg13_lv_pmos w=0.3u l=0.13u
XSN1 on pulon vctrl vss sg13_lv_nmos w=0.3u l=0.13u
XSN2 on pulonb dump vss sg13_lv_nmos w=0.3u l=0.13u

* DUMP
XMDE dp enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMDP dump dump dp vdd sg13_lv_pmos w=0.5u l=4u ; mid-rail sink for the steered current
XMDN dump dump vss vss sg13_lv_nmos w=0.3u l=4u

* WIRE
Cd1 d1 vss 3f ; wire
Cd2 d2 vss 3f ; wire
Cop op vss 2f ; wire
Con on vss 2f ; wire
Cdump dump vss 3f ; wire
.ends sscp
