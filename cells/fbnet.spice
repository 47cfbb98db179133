* feedback network
.subckt fbnet IN G RDN VBNF RST EN VDD VSS

* follower M1
* 3u/1u at 3.7 to 4.2 uA over the corners (1.3 A/m) sits in weak inversion at
* gm/ID 14 to 19. With the low threshold of a long device its VGS is 0.33 V at
* tt and 0.39 V at ss 0 C with the source at 0.4 V (tables), which G's
* headroom needs. gm1 is 52 uS at ss_hot, 65 uS at tt and 75 uS at ff_cold
* (model bench), and the gate adds 18 fF.
XM1 RDN G S VSS sg13_lv_nmos w=3u l=1u

* M1 sink
* Three 1u/2u units of the VBNF diode at 1.25 uA each carry 3.7 uA at ss_hot,
* where the follower's gm sets the bandwidth, and 4.2 uA at ff_cold. They run
* at gm/ID 11 to 15, and a VDSsat of 0.14 to 0.18 V (tables) stays under S's
* awake level.
XMK S VBNF VSS VSS sg13_lv_nmos w=3u l=2u ng=3

* filtered rail
* RD hangs from VDDF, a 3 kOhm rppd into 10 pF with its corner near 5 MHz, so
* the rail stays capacitive and small against RD across the band. CF is two
* units because one plate of 82 um would exceed the kit's largest MIM. A
* larger RF filters more, but M1's 4 uA drops across it only once EN rises,
* and the rail would then settle for longer than the wake allows.
XRF VDD VDDF VSS rppd w=0.5u l=5u
XCFA VDDF VSS cap_cmim w=57.98u l=57.98u
XCFB VDDF VSS cap_cmim w=57.98u l=57.98u

* drain resistor RD
* about 21 kOhm with its heads; the current gain times RD sets the transimpedance
XRD VDDF RDN VSS rppd w=0.5u l=40u

* feedback capacitors
* C1 is one unit and C2 eleven, for a current gain 1 + C2/C1 = 12 that matches by construction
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
* Two diode-connected 5u/8u NMOS back to back. 4.7 Gohm at ss 0 C holds IN
* within 10 mV of S against M2's gate current, and 19 Mohm at ff 85 C keeps
* its noise near 30 fA/rtHz (pseudo tables). Hot, it must also stay slow
* against C1, because the release kick of a few mV relaxes through it: at
* 10u/8u S drifted 3.2 mV in 5 us. A PMOS pair spreads 1600 times or more
* between the corners and misses one bound or the other at any size.
XM5A MID MID IN VSS sg13_lv_nmos w=5u l=8u
XM5B MID MID S VSS sg13_lv_nmos w=5u l=8u

* reset switch
* An NMOS alone, because IN sits near 0.42 V, where a PMOS is off at ss
* 1.08 V. At 4.5u/0.13u it is about 2 kOhm at ss 0 C (switch tables), so the
* 60 ns window closes IN on S. Its channel charge, left on IN, would put S
* tens of mV above IN after release. The smallest MIM that rule MIM.f allows
* (1.15u, 2.2 fF), driven from RST_B, and the 0.6 fF of RST_B wiring beside
* IN in the drawn core return that charge. S then ends within 1 mV of IN at
* ff, where M5 would turn any rest into a drift of S, and 4 mV below it at ss
* (reset bench, extracted). The width sets that balance. Use no NMOS dummy
* here, because its gate, on, leaks 37 pA into IN at ff 0 C and M5 turns that
* into 18 mV.
XresetSwitch IN RST_D S VSS sg13_lv_nmos w=4.5u l=0.13u
XCRI IN RST_B cap_cmim w=1.15u l=1.15u

* M5 midpoint reset
* MID carries 100 fF of M5 gate and leaks to IN and S through picoamps. Left
* behind at wake, it charges from IN for microseconds and S drifts by tens of
* mV, so it is tied to S while RST = 1 and starts at its own level. The same
* switch and compensating MIM as IN's leave MID near S at release as well.
XmidpointSwitch MID RST_D S VSS sg13_lv_nmos w=4.5u l=0.13u
XCRM MID RST_B cap_cmim w=1.15u l=1.15u

* sleep clamps
* Short channels leak little while awake. The G clamp is small to spare G's capacitance.
XgateClamp G EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XsourceClamp S EN_B VSS VSS sg13_lv_nmos w=1u l=0.13u

* enable inverter
* minimum devices, 2:1 for equal edges, for the two clamps
XenableN EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XenableP EN_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* reset switch drivers
* The switches' gates take RST through two local inverters, so that their
* edge and the split of their channel charge don't follow the RST line's
* load. RST_B comes one stage later and rises only once the switches are
* off, because a MIM charge that lands while a switch still conducts flows on
* into S. The input and last stages are minimum devices, and the middle stage
* is twice the minimum for the 9 um of switch gate.
XresetInputN RST_I RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XresetInputP RST_I RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XresetDriveN RST_D RST_I VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XresetDriveP RST_D RST_I VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XresetBarN RST_B RST_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XresetBarP RST_B RST_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends fbnet
