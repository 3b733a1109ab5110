.subckt sscp vdd vss vs_p vs_n pul ib en vctrl params: degeneration=165u

* BIAS AND ENABLE
XMIB ib ib vss vss sg13_lv_nmos w=16u l=1u ng=8 ; 10 uA diode, the size of each fold sink
XIEN enb en vdd vss sg13g2_inv_1
XMEN ib en nb vss sg13_lv_nmos w=1u l=0.13u ; passes the diode gate to the mirrors
XMOFF nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds every NMOS mirror off while en is low
XMPOFF pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds the tails and PMOS mirrors off while en is low

* CASCODE BIAS
XMNB pbr nb vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 5 uA
XRP pg pbr vss rppd w=0.5u l=58u ; about 30 kohm, sets the PMOS mirror Vds near 150 mV
XMPD pg pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; same density as the PMOS cascodes
XMPB ncr pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; 5 uA into the NMOS cascode bias
XRN ncr ng vss rppd w=0.5u l=77u ; about 40 kohm, leaves the fold sinks 200 mV
XMND ng ng vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; same density as the NMOS cascodes

* DEGENERATED PMOS PAIR
* The pair is PMOS so that it works at the ring's low crossing (down to about 0.1 V). Each device
* sits in its own well tied to its source, which takes the body effect off its Vgs and gives the
* top of the input range about 100 mV more.
XMT1 s1 pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; 5 uA tail, the density of the bias diode
XMT2 s2 pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XM1 d1 vs_p s1 s1 sg13_lv_pmos w=8u l=0.5u ng=4 ; weak inversion keeps Vgs low for the tails
XM2 d2 vs_n s2 s2 sg13_lv_pmos w=8u l=0.5u ng=4
XRS s1 s2 vss rppd w=0.5u l={degeneration} ; 165 um is about 86 kohm

* FOLD
XMS1 d1 nb vss vss sg13_lv_nmos w=16u l=1u ng=8 ; 10 uA sink, twice the tail so the fold never empties
XMS2 d2 nb vss vss sg13_lv_nmos w=16u l=1u ng=8
XMC1 u1 ncr d1 vss sg13_lv_nmos w=4u l=0.5u ng=2 ; cascode, carries 10 uA less the pair's current
XMC2 u2 ncr d2 vss sg13_lv_nmos w=4u l=0.5u ng=2

* PMOS LOADS
XMP1 x1 u1 vdd vdd sg13_lv_pmos w=2u l=0.5u ; short, so the mirror settles within the quarter period before pul
XMP1C u1 pbr x1 vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMP2 x2 u2 vdd vdd sg13_lv_pmos w=2u l=0.5u
XMP2C u2 pbr x2 vdd sg13_lv_pmos w=4u l=0.5u ng=2

* OUTPUT MIRRORS
XMP3 x3 u1 vdd vdd sg13_lv_pmos w=0.25u l=0.5u ; an eighth of J1 sourced, the loop's gm setting
XMP3C op pbr x3 vdd sg13_lv_pmos w=0.5u l=0.5u
XMP4 x4 u2 vdd vdd sg13_lv_pmos w=0.25u l=0.5u ; an eighth of J2 into the NMOS mirror
XMP4C n3 pbr x4 vdd sg13_lv_pmos w=0.5u l=0.5u
XMN3C n3 ncr y3 vss sg13_lv_nmos w=0.5u l=0.5u
XMN3 y3 n3 vss vss sg13_lv_nmos w=0.25u l=0.5u
XMN4C on ncr y4 vss sg13_lv_nmos w=0.5u l=0.5u
XMN4 y4 n3 vss vss sg13_lv_nmos w=0.25u l=0.5u ; an eighth of J2 sunk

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
Cs1 s1 vss 3f ; wire
Cs2 s2 vss 3f ; wire
Cu1 u1 vss 3f ; wire
Cu2 u2 vss 3f ; wire
Cop op vss 2f ; wire
Con on vss 2f ; wire
Cdump dump vss 3f ; wire
.ends sscp
