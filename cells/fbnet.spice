* feedback network
.subckt fbnet IN G RDN VBNF RST EN VDD VSS

* follower M1
* 3u/1u at 3.7 to 4.2 uA over the corners, 1.3 A/m: gm/ID 14 to 19, weak
* inversion and the low Vth of a long device give VGS 0.33 V at tt and 0.39 V
* at ss 0 C with its source at 0.4 V (tables), for the headroom of G; gm1
* 52 uS at ss_hot, 65 uS at tt and 75 uS at ff_cold (model bench), cgg 18 fF
XM1 RDN G S VSS sg13_lv_nmos w=3u l=1u

* M1 sink
* three 1u/2u units of the VBNF diode at 1.25 uA each: 3.7 uA at ss_hot,
* where the follower's gm sets the bandwidth, to 4.2 uA at ff_cold; gm/ID 11
* to 15 and VDSsat 0.14 to 0.18 V (tables), under S's awake level
XMK S VBNF VSS VSS sg13_lv_nmos w=3u l=2u ng=3

* filtered rail
* RD hangs from VDDF: 0.5u x 5u rppd (3 kOhm) into 10 pF (two units, since
* one plate of 82 um would exceed the kit's largest MIM), a corner near
* 5 MHz, so the rail stays capacitive and small against RD across the band.
* A larger RF filters more but the rail then settles for longer than the
* wake allows: M1's 4 uA drops I1*RF across it only once EN rises.
XRF VDD VDDF VSS rppd w=0.5u l=5u
XCFA VDDF VSS cap_cmim w=57.98u l=57.98u
XCFB VDDF VSS cap_cmim w=57.98u l=57.98u

* drain resistor RD
* rppd 0.5u x 40u: about 21 kOhm with heads; G*RD sets the transimpedance
XRD VDDF RDN VSS rppd w=0.5u l=40u

* feedback capacitors
* C1 one unit, C2 eleven units: current gain 1 + C2/C1 = 12, matched by construction
XC1 IN S cap_cmim w=9.9u l=9.9u
XC2A S VSS cap_cmim w=9.9u l=9.9u
XC2B S VSS cap_cmim w=9.9u l=9.9u
XC2C S VSS cap_cmim w=9.9u l=9.9u
XC2D S VSS cap_cmim w=9.9u l=9.9u
XC2E S VSS cap_cmim w=9.9u l=9.9u
XC2F S VSS cap_cmim w=9.9u l=9.9u
XC2G S VSS cap_cmim w=9.9u l=9.9u
XC2H S VSS cap_cmim w=9.9u l=9.9u
XC2I S VSS cap_cmim w=9.9u l=9.9u
XC2J S VSS cap_cmim w=9.9u l=9.9u
XC2K S VSS cap_cmim w=9.9u l=9.9u

* pseudo-resistor M5
* two diode-connected NMOS back to back, 5u/8u: 4.7 Gohm at ss 0 C holds IN
* within 10 mV of S against M2's gate current, 19 Mohm at ff 85 C keeps its
* noise near 30 fA/rtHz (pseudo tables). Hot, it must stay slow against C1
* too: the release kick of a few mV relaxes through it, and 10u/8u let S
* drift 3.2 mV in 5 us. A PMOS pair spreads 1600x or more between the
* corners and misses one bound or the other at any size.
XM5A MID MID IN VSS sg13_lv_nmos w=5u l=8u
XM5B MID MID S VSS sg13_lv_nmos w=5u l=8u

* reset switch
* NMOS alone: IN sits near 0.42 V, where a PMOS is off at ss 1.08 V.
* 4.5u/0.13u is about 2 kOhm at ss 0 C (switch tables), so the 60 ns window
* closes IN on S. Its channel charge left on IN would put S tens of mV above
* IN after release. The smallest MIM that rule MIM.f allows (1.15u, 2.2 fF),
* driven from RST_B, and the 0.6 fF of RST_B wiring beside IN in the drawn
* core return that charge: S ends within 1 mV of IN at ff, where M5 would
* turn any rest into a drift of S, and 4 mV below it at ss (reset bench,
* extracted). The width sets that balance. Use no NMOS dummy here: on, its
* gate leaks 37 pA into IN at ff 0 C and M5 turns that into 18 mV.
XMRN IN RST_D S VSS sg13_lv_nmos w=4.5u l=0.13u
XCRI IN RST_B cap_cmim w=1.15u l=1.15u

* M5 midpoint reset
* MID carries 100 fF of M5 gate and leaks to IN and S through picoamps; left
* behind at wake, it charges from IN for microseconds and S drifts tens of
* mV. Tied to S while RST = 1, it starts at its own level. Same switch and
* compensating MIM as IN's, so the release leaves MID near S as well.
XMMN MID RST_D S VSS sg13_lv_nmos w=4.5u l=0.13u
XCRM MID RST_B cap_cmim w=1.15u l=1.15u

* sleep clamps
* short channel: off leakage low when awake; G clamp small to spare C_G
XMCG G EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCS S EN_B VSS VSS sg13_lv_nmos w=1u l=0.13u

* inverters
* minimum 0.13u devices, 2:1 for equal edges; EN_B drives the two clamps
XMIN EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMIP EN_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* reset switch drivers
* The switches' gates take RST through two local inverters, so their edge
* and the split of their channel charge don't follow the RST line's load.
* RST_B comes one stage later and rises once the switches are off: a MIM
* charge that lands while a switch still conducts flows on into S.
* Minimum input stage; the middle stage twice it for the 9 um of switch gate;
* minimum last stage for the two MIMs.
XMRIN RST_N RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRIP RST_N RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMRDN RST_D RST_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMRDP RST_D RST_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMRBN RST_B RST_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRBP RST_B RST_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends fbnet
