.subckt ldo vdda vss ib en fast vreg

* REFERENCE DIVIDER AND FILTER
* The divider is always powered, so the filter is charged long before en.
XR1 vdda ref1 vss rppd w=1u l=38u ; 10k unit
XR2 ref1 refraw vss rppd w=1u l=38u ; 10k unit
XR3 refraw ref3 vss rppd w=1u l=38u ; 10k unit
XR4 ref3 ref4 vss rppd w=1u l=38u ; 10k unit
XR5 ref4 vss vss rppd w=1u l=38u ; 10k unit, refraw = 0.6 vdda
XRF refraw ref vss rppd w=0.5u l=1920u ; 1 Mohm, with XCF a 13 kHz corner
XCF ref vss cap_cmim w=90u l=90u ; 12 pF
XMBY refraw fastb ref vdda sg13_hv_pmos w=10u l=0.45u ; bypass, well below the 12k divider source
XMFN fastb fast vss vss sg13_hv_nmos w=1u l=0.45u
XMFP fastb fast vdda vdda sg13_hv_pmos w=4u l=0.45u ; must turn the kick off within a few ns of fast falling

* FEEDBACK DIVIDER
XR6 vreg fb vss rppd w=1u l=11.4u ; 3k unit, 100 uA doubles as the light-load bleed
XR7 fb fb7 vss rppd w=1u l=11.4u ; 3k unit
XR8 fb7 fb8 vss rppd w=1u l=11.4u ; 3k unit
XR9 fb8 vss vss rppd w=1u l=11.4u ; 3k unit, fb = 0.75 vreg

* OTA
XM0 ib ib vss vss sg13_hv_nmos w=20u l=2u ; wide so the bias mirror keeps headroom
XM5 tailsw ib vss vss sg13_hv_nmos w=200u l=2u ng=10 ; 100 uA tail, ten times ib
XM6 tail en tailsw vss sg13_hv_nmos w=20u l=0.45u
XM1 mir fb tail vss sg13_hv_nmos w=100u l=1u ; weak inversion under a 0.86 V common mode
XM2 pg ref tail vss sg13_hv_nmos w=100u l=1u
XM3 mir mir vdda vdda sg13_hv_pmos w=40u l=1u
XM4 pg mir vdda vdda sg13_hv_pmos w=40u l=1u
XMOFF pg en vdda vdda sg13_hv_pmos w=2u l=0.45u ; pass gate to vdda while en is low

* GATE NETWORK
* XCD holds the gate to vdda at 5 MHz. XRZ and XCZ add a zero near 300 kHz,
* which keeps the phase margin at light load where the output pole drops low.
XCD pg vdda cap_cmim w=200u l=200u ; 60 pF, rejection
XRZ pg cz vss rppd w=2u l=11.7u ; 1.5 kohm
XCZ cz vdda cap_cmim w=480u l=480u ; 345 pF

* START-UP KICK
* While fast is high a replica of the pass device, loaded by about 2 mA through
* XRK, pins cz near the gate voltage of a 2.5 mA load. The 100 uA tail alone
* would need several microseconds to slew the 400 pF on the gate network.
XMKS srep fastb vdda vdda sg13_hv_pmos w=200u l=0.45u
XMKD srep fastb vss vss sg13_hv_nmos w=1u l=0.45u ; a floating srep stops the operating point at ff
XMREP cz cz srep vdda sg13_hv_pmos w=2400u l=1u ng=120 ; 0.8 of the pass device
XMKE cz fast kick vss sg13_hv_nmos w=200u l=0.45u
XRK kick vss vss rppd w=10u l=11u ; 300 ohm

* PASS DEVICE AND OUTPUT CAPACITOR
XMP vreg pg vdda vdda sg13_hv_pmos w=3000u l=1u ng=150 ; 0.2 V overdrive at 3 mA, saturated at 0.285 V drop
XCO vreg vss cap_cmim w=900u l=900u ; 1.2 nF, the impedance at vreg sets the 5 MHz rejection
.ends ldo
