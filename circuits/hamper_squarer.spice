* Hamper squarer

* One of the two FVF loops is closed by joining FVFY and FVFG at the level
* above, so the loop bench can open it at that wire without a copy of the
* circuit.
.subckt hamper_squarer_core INP INN SQ SQR IBN FVFY FVFG VDD VSS

* input coupling
XCP INP GATEP cap_cmim w=10u l=10u $ 150 fF, passes 10 GHz with 5% loss into the gate
XCN INN GATEN cap_cmim w=10u l=10u $ same as XCP
XRP VB GATEP VSS rppd w=0.5u l=40u $ about 21 kohm, high-pass corner near 50 MHz
XRN VB GATEN VSS rppd w=0.5u l=40u $ same as XRP

* cross drive of the sources
* Each input also drives the source of the opposite squaring device, so a
* device sees nearly the whole differential input instead of half of it. The
* follower at XP and XN has too little loop gain at 10 GHz to hold them.
XCXP INP XP cap_cmim w=10u l=10u $ 150 fF, ten times the source node
XCXN INN XN cap_cmim w=10u l=10u $ same as XCXP

* squaring pair
XM1P SQ GATEP XN VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ 60 uA, f_T 20 GHz at 15 uA/um
XM1N SQ GATEN XP VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ matched to XM1P

* replica pair at zero input
* The replica stands on its own follower at XR. On XP and XN it loaded the
* inputs and squared the cross drive too, which cost 30% of the output.
XM2P SQR VB XR VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ copy of XM1P
XM2N SQR VB XR VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ copy of XM1N

* flipped voltage followers
* Noise of a follower and of its bias PMOS moves XP or XN by the noise current
* over the follower's gm, and the squaring device turns that into drain
* current, so the followers run at 45 uA with wide bias devices.
XMFP FVFY VFF XP VSS sg13_lv_nmos w=6u l=0.26u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.9u $ follower, 45 uA, three times XMBF
XMSP XP FVFG VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u $ sinks 105 uA with XP near 0.2 V
XMBP FVFY BIASP VDD VDD sg13_lv_pmos w=18u l=1u ng=9 ad=3.42p as=3.96p pd=22.2u ps=27.1u $ 45 uA follower bias
XMFN YN VFF XN VSS sg13_lv_nmos w=6u l=0.26u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.9u $ copy of XMFP
XMSN XN YN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u $ copy of XMSP
XMBN YN BIASP VDD VDD sg13_lv_pmos w=18u l=1u ng=9 ad=3.42p as=3.96p pd=22.2u ps=27.1u $ copy of XMBP
XMFR YR VFF XR VSS sg13_lv_nmos w=6u l=0.26u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.9u $ copy of XMFP
XMSR XR YR VSS VSS sg13_lv_nmos w=28u l=0.13u ng=14 ad=5.32p as=5.92p pd=33.3u ps=38u $ takes both replica devices and the follower, 165 uA
XMBR YR BIASP VDD VDD sg13_lv_pmos w=18u l=1u ng=9 ad=3.42p as=3.96p pd=22.2u ps=27.1u $ copy of XMBP

* diode loads
* Each load is a diode with its cascode inside the loop, so its own drain sits
* 0.35 V under VDD like the cascoded copies in the Gm. A plain diode at 0.6 V
* made the L=0.13u copies run 30% short.
XMDQ QTOP SQ VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.1u $ 120 uA at 20 uA/um, unit of the Gm's first mirror
XMDQC SQ VCP QTOP VDD sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.1u $ cascode
XMDR RTOP SQR VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.1u $ matched to XMDQ
XMDRC SQR VCP RTOP VDD sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.1u $ matched to XMDQC

* load cascode bias, a copy of the one in the Gm
XRAP VDD PREF VSS rppd w=0.5u l=45u $ about 23 kohm, leaves 0.35 V on the diodes
XMAP VCP VCP PREF VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ an eighth of a cascode at an eighth of its current
XMAN1 VCP IBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 5 uA unit
XMAN2 VCP IBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit
XMAN3 VCP IBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit, 15 uA in all
XCAP VCP VDD cap_cmim w=12u l=12u $ about 220 fF, holds the cascode gates still

* gate bias
* Both bias diodes stand on XREF. XMB sets the pair gates one pair-density
* Vgs above it, and XMBF puts XP, XN and XR on XREF through the followers, so
* each pair device runs at 60 uA whatever the follower's own size.
XMB VB VB XREF VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u $ 15 uA, a little denser than a pair device, whose drain sits lower
XMPB VB BIASP VDD VDD sg13_lv_pmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u $ 15 uA, a third of XMBP
XMBF VF VF XREF VSS sg13_lv_nmos w=2u l=0.26u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ a third of XMFP at a third of its current
XMPF VF BIASP VDD VDD sg13_lv_pmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u $ 15 uA, a third of XMBP
XRX XREF VSS VSS rppd w=0.5u l=13u $ about 7 kohm, 30 uA sets XP, XN and XR near 0.2 V
XCVB VB VSS cap_cmim w=10u l=10u $ about 150 fF, holds the replica gates still
XRVF VF VFF VSS rppd w=0.5u l=58u $ about 30 kohm
XCVF VFF VSS cap_cmim w=12u l=12u $ about 220 fF, with XRVF keeps the bias noise off the follower gates above 25 MHz

* PMOS bias line
XMN1 BIASP IBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 5 uA unit of the bias master
XMN2 BIASP IBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ second unit, 10 uA in all
XMPD BIASP BIASP VDD VDD sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 10 uA diode

* wire loads
XCW1 INP VSS cparasitic c=4f $ LNA route and MIM bottom plate
XCW2 INN VSS cparasitic c=4f
XCW3 SQ VSS cparasitic c=5f $ route to the Gm
XCW4 SQR VSS cparasitic c=5f
XCW5 XP VSS cparasitic c=3f
XCW6 XN VSS cparasitic c=3f
.ends hamper_squarer_core

.subckt hamper_squarer INP INN SQ SQR IBN VDD VSS
XCORE INP INN SQ SQR IBN FVFY FVFY VDD VSS hamper_squarer_core
.ends hamper_squarer
