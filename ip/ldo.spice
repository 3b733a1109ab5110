.subckt ldo vdda vss ib vref en fast vreg

* LEVEL SHIFTERS
* en and fast come from the vdd domain and must switch thick-oxide PMOS gates on vdda, so each
* drives an NMOS against a weak PMOS pull-up. The pull-up draws current only while its input is high.
XLEN enx en vss vss sg13_hv_nmos w=2u l=0.45u ; overcomes XLEP at a vdd-level gate
XLEP enx vss vdda vdda sg13_hv_pmos w=0.5u l=8u ; about 2 uA while en is high
XIEN1 en_h enx vss vss sg13_hv_nmos w=1u l=0.45u ; en_h drives only small gates
XIEP1 en_h enx vdda vdda sg13_hv_pmos w=2u l=0.45u ; twice the NMOS for a balanced inverter
XIEN2 enb_h en_h vss vss sg13_hv_nmos w=1u l=0.45u ; as XIEN1
XIEP2 enb_h en_h vdda vdda sg13_hv_pmos w=2u l=0.45u ; as XIEP1
XLFN fastx fast vss vss sg13_hv_nmos w=4u l=0.45u ; overcomes XLFP at a vdd-level gate
XLFP fastx vss vdda vdda sg13_hv_pmos w=1u l=1u ; about 30 uA during fast, so fastx rises within 2 ns
XIFN1 fast_h fastx vss vss sg13_hv_nmos w=2u l=0.45u ; fast_h switches within a few ns
XIFP1 fast_h fastx vdda vdda sg13_hv_pmos w=4u l=0.45u ; twice the NMOS
XIFN2 fastb_h fast_h vss vss sg13_hv_nmos w=2u l=0.45u ; as XIFN1
XIFP2 fastb_h fast_h vdda vdda sg13_hv_pmos w=8u l=0.45u ; drives the kick switches
Cwire_shift fastb_h vss 10f ; wire

* REFERENCE FILTER
XRF vref ref vss rppd w=0.5u l=2560u ; 1.33 Mohm, with XCF a 13 kHz corner
XCF ref vss cap_cmim w=77u l=77u ; 9 pF, large against the pair's Cgd from pg, small enough for the 12 kohm source of vref to charge within fast
* The bypass PMOS is switched between vss and vref rather than to vdda, so its gate does not
* couple vdda ripple into vref and ref while it is off.
XIBN bypass_g fast vss vss sg13_hv_nmos w=1u l=0.45u ; drives one small gate
XIBP bypass_g fast vref vref sg13_hv_pmos w=1u l=0.45u ; as XIBN
XMBY vref bypass_g ref vref sg13_hv_pmos w=20u l=0.45u ; bypass while fast is high, own well at vref to avoid the body effect
XMBN vref fast_h ref vss sg13_hv_nmos w=10u l=0.45u ; carries the bypass while XMBY's drive is small

* FEEDBACK DIVIDER
XR6 vreg fb vss rppd w=1u l=11.4u ; 3k unit, 100 uA doubles as the light-load bleed
XR7 fb fb7 vss rppd w=1u l=11.4u ; 3k unit
XR8 fb7 fb8 vss rppd w=1u l=11.4u ; 3k unit
XR9 fb8 vss vss rppd w=1u l=11.4u ; 3k unit, fb = 0.75 vreg

* OTA
XM0 ib ib vss vss sg13_hv_nmos w=20u l=2u ; wide so the bias mirror keeps headroom
XM5 tailsw ib vss vss sg13_hv_nmos w=200u l=2u ng=10 ; 100 uA tail, ten times ib
XM6 tail en_h tailsw vss sg13_hv_nmos w=20u l=0.45u ; tail switch, small drop at 100 uA
XM1 mir fb tail vss sg13_hv_nmos w=100u l=1u ; weak inversion under a 0.86 V common mode
XM2 pg ref tail vss sg13_hv_nmos w=100u l=1u ; matches XM1
XM3 mir mir vdda vdda sg13_hv_pmos w=40u l=1u ; mirror load from vdda
XM4 pg mir vdda vdda sg13_hv_pmos w=40u l=1u ; matches XM3
XMOFF pg en_h vdda vdda sg13_hv_pmos w=2u l=0.45u ; pass gate to vdda while en is low

* SLEW BOOST
* While fast is high a copy of XM4 at three times its width adds pull-up on pg, so the gate
* closes quickly when vreg overshoots. It also shifts the OTA's balance, so vreg regulates a few
* percent low during fast and the last step is taken from below.
XMSE pg mir sesw vdda sg13_hv_pmos w=120u l=1u ; three times XM4
XMSS sesw fastb_h vdda vdda sg13_hv_pmos w=40u l=0.45u ; switch, small drop under XMSE

* OVERSHOOT CATCHER
* A comparator with a built-in offset pulls the pass gate up once vreg is some 15 to 25 mV above
* its level. It stays off in regulation, and it ends the kick's overshoot at light load, where the
* gate network alone reacts too late after fast falls.
XMC1 cd fb ct vss sg13_hv_nmos w=20u l=1u ; weak inversion like XM1
XMC2 cr ref ct vss sg13_hv_nmos w=20u l=1u ; matches XMC1
XMCT ct ib vss vss sg13_hv_nmos w=20u l=2u ; 10 uA, a copy of XM0
XMC3 cr cr vdda vdda sg13_hv_pmos w=10u l=1u ; mirror unit
XMC4 cd cr vdda vdda sg13_hv_pmos w=15u l=1u ; 1.5 times XMC3 sets the offset, so cd sits at vdda in regulation
XMCU pg cd vdda vdda sg13_hv_pmos w=30u l=0.45u ; wider ones hold the gate shut so long that vreg undershoots

* GATE NETWORK
* XCD holds the gate to vdda at 5 MHz. XRZ and XCZ add a zero near 300 kHz,
* which keeps the phase margin at light load where the output pole drops low.
XCD pg vdda cap_cmim w=200u l=200u ; 60 pF, rejection
XRZ pg cz vss rppd w=2u l=11.7u ; 1.5 kohm
XCZ cz vdda cap_cmim w=480u l=480u ; 345 pF

* START-UP KICK
* While fast is high a replica of the pass device, loaded by about 0.8 mA through
* XRK, pins cz near the gate voltage of a 1 mA load. The 100 uA tail alone
* would need several microseconds to slew the 400 pF on the gate network.
XMKS srep fastb_h vdda vdda sg13_hv_pmos w=200u l=0.45u ; carries the kick with a small drop
XMKD srep fastb_h vss vss sg13_hv_nmos w=1u l=0.45u ; a floating srep stops the operating point at ff
XMREP cz cz srep vdda sg13_hv_pmos w=4800u l=1u ng=240 ; 0.8 of the pass device
XMKE cz fast_h kick vss sg13_hv_nmos w=200u l=0.45u ; small drop against XRK
XRK kick vss vss rppd w=10u l=22u ; 600 ohm, aimed below the ring's mean load to limit the light-load overshoot

* PASS DEVICE AND OUTPUT CAPACITOR
XMP vreg pg vdda vdda sg13_hv_pmos w=6000u l=1u ng=300 ; wide so it stays saturated at the 0.225 V drop left at vdda 1.425 V
XCO vreg vss cap_cmim w=900u l=900u ; 1.2 nF, the impedance at vreg sets the 5 MHz rejection
.ends ldo
