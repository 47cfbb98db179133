* gated bias mirror
.subckt bias IBIAS EN RST VBN VBNF VBPF VCAS VDD VSS

* enable inverters
* minimum short-channel devices: off leakage in sleep, no speed needed
XenableP EN_B EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XenableN EN_B EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XresetP RST_B RST VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XresetN RST_B RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* wake window
* EN charges a 104 kOhm rppd into 0.35 pF of cap_cmim (tau near 36 ns,
* passives only, so it moves with the res and cap corners alone); WAKE = EN
* and not READY lasts 23 to 37 ns over the corners and ends at least 23 ns
* before RST falls 60 ns after EN, so the boosts drop out while the bypasses
* still hold the filters on the lines. Minimum switches charge and clear the
* delay node; the sense inverter is 2:1, and each stage after it doubles
* towards WAKE and WAKE_B, which drive about 60 um of boost switch gates.
XdelayCharge delay_supply EN_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XdelayResistor delay_supply delay VSS rppd w=0.5u l=200u
XdelayCap delay VSS cap_cmim w=15u l=15u
XdelayClear delay EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsense sense delay VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XsenseN sense delay VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XreadyP READY sense VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XreadyN READY sense VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XreadyBarP READY_B READY VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XreadyBarN READY_B READY VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XwakeBarEnableP WAKE_B EN VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XwakeBarReadyP WAKE_B READY_B VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XwakeBarEnableN WAKE_B EN wake_stack VSS sg13_lv_nmos w=2.4u l=0.13u
XwakeBarReadyN wake_stack READY_B VSS VSS sg13_lv_nmos w=2.4u l=0.13u
XwakeP WAKE WAKE_B VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XwakeN WAKE WAKE_B VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* wake driver window
* the VBN driver runs until RST falls and the pass gate closes then: VBN has
* no filter, and the driver's release kicks the IBIAS pin by 10 to 20 mV,
* which must land after the filtered lines are captured. DRIVE and DRIVE_B
* drive about 30 um of driver switch gates (2.4u/1.2u output stage), PASS
* and PASS_B the 16 um pass gate (1.2u/0.6u).
XdriveBarEnableP DRIVE_B EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XdriveBarResetP DRIVE_B RST VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XdriveBarEnableN DRIVE_B EN drive_stack VSS sg13_lv_nmos w=1.2u l=0.13u
XdriveBarResetN drive_stack RST VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XdriveP DRIVE DRIVE_B VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XdriveN DRIVE DRIVE_B VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XpassBarEnableP PASS_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XpassBarResetP PASS_B RST_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XpassBarEnableN PASS_B EN pass_stack VSS sg13_lv_nmos w=0.6u l=0.13u
XpassBarResetN pass_stack RST_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XpassOnP PASS PASS_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XpassOnN PASS PASS_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* reference diode
* the 1u/2u unit at 10 uA, gm/ID 4.7 to 6.2 over the corners: strong inversion
* for matching; IBIAS flows here in sleep too, so the pin keeps its working voltage
Xreference IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u

* VBN gate
* complementary pass, a few kOhm once the wake driver lets go: the NMOS at
* 8u/0.3u, whose lower threshold still conducts with IBIAS at 0.6 V and
* 1.08 V on its gate, the PMOS at 4u/0.13u; the clamp holds VBN at VSS in sleep
XpassN IBIAS PASS VBN VSS sg13_lv_nmos w=8u l=0.3u ng=2
XpassP IBIAS PASS_B VBN VDD sg13_lv_pmos w=4u l=0.13u
XvbnClamp VBN EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wake driver
* VBN carries the 80 um^2 gate of the buffer sink, too much for 10 uA to charge
* in 30 ns: while DRIVE = 1 a differential pair (8u/0.3u) compares VBN with the
* reference and 16u/0.5u sources push VBN to it from both sides;
* the header and the switches take every branch off VDD in sleep and after wake
Xheader booster EN_B VDD VDD sg13_lv_pmos w=10u l=0.13u
XtailReset tail DRIVE tail_enable VSS sg13_lv_nmos w=4u l=0.13u
XtailEnable tail_enable EN tail_resistor VSS sg13_lv_nmos w=4u l=0.13u
XtailResistor tail_resistor VSS VSS rppd w=0.5u l=8u
XplusInput plus IBIAS tail VSS sg13_lv_nmos w=8u l=0.3u
XminusInput minus VBN tail VSS sg13_lv_nmos w=8u l=0.3u
XplusLoad plus plus booster VDD sg13_lv_pmos w=4u l=0.5u
XminusLoad minus minus booster VDD sg13_lv_pmos w=4u l=0.5u
XpullUp VBN plus up_source VDD sg13_lv_pmos w=16u l=0.5u ng=4
XupSwitch up_source DRIVE_B booster VDD sg13_lv_pmos w=8u l=0.13u
XcopyDown sink minus copy_source VDD sg13_lv_pmos w=16u l=0.5u ng=4
XcopySwitch copy_source DRIVE_B booster VDD sg13_lv_pmos w=8u l=0.13u
XsinkDiode sink sink sink_source VSS sg13_lv_nmos w=8u l=2u ng=8
XsinkSwitch sink_source DRIVE VSS VSS sg13_lv_nmos w=4u l=0.13u
XpullDown VBN sink down_source VSS sg13_lv_nmos w=8u l=2u ng=8
XdownSwitch down_source DRIVE VSS VSS sg13_lv_nmos w=4u l=0.13u
XplusSleep plus EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XminusSleep minus EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XplusRelease plus DRIVE booster VDD sg13_lv_pmos w=1u l=0.13u
XminusRelease minus DRIVE booster VDD sg13_lv_pmos w=1u l=0.13u
XsinkRelease sink DRIVE_B VSS VSS sg13_lv_nmos w=1u l=0.13u

* PMOS diode branch
* 1.2x the unit gives 11.9 to 12.6 uA into the 3u/0.15u diode, the unit of M4
* (same L); the 1u x 1.5u rppd (about 0.5 kOhm) copies the drop of M4's sleep
* switch. The 4u/0.13u enable drops 40 to 70 mV and leaves Xleg 138 mV above
* VDSsat at ss_hot, 117 mV with 11 uA into IBIAS.
Xleg leg IBIAS VSS VSS sg13_lv_nmos w=1.2u l=2u
XlegEnable pdiode EN leg VSS sg13_lv_nmos w=4u l=0.13u
Xdrop VDD pdiode_source VSS rppd w=1u l=1.5u
Xpdiode pdiode pdiode pdiode_source VDD sg13_lv_pmos w=3u l=0.15u
XpdiodeSleep pdiode EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* PMOS diode wake boost
* six more legs and diodes in parallel while WAKE = 1 charge the VBPF
* filter capacitor seven times faster. Every boost device sits on the line
* itself and is switched at its source, so that it runs at the main device's
* drain voltage and its switch's charge stays off the line when it drops out.
XlegBoost leg_boost boost_gate leg_boost_source VSS sg13_lv_nmos w=7.2u l=2u ng=6
XlegBoostWake leg_boost_source WAKE VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4
XlegBoostEnable pdiode WAKE leg_boost VSS sg13_lv_nmos w=4u l=0.13u
XpdiodeBoostHeader pdiode_boost_source WAKE_B VDD VDD sg13_lv_pmos w=27u l=0.13u ng=6
XpdiodeBoost pdiode pdiode pdiode_boost_source VDD sg13_lv_pmos w=18u l=0.15u ng=6

* boost leg gate
* sampled from IBIAS in sleep and held awake by a 20u x 5u PMOS in
* accumulation, about 1 pF with a gate leakage of picoamps. On IBIAS the legs' channel charge at WAKE
* and their source switches' kick when WAKE falls pulled the pin 5 mV low
* at ss_cold, and the VBNF copy was captured low with it. The held gate
* droops by the legs' channel charge instead, which trims the boost: VBPF
* is captured within 2.8 mV of its level when RST falls, and every line is
* within 1.6 mV of its level 1 us after EN at every corner (bias_wake
* bench). A dummy that returned part of that charge let VBPF overshoot at
* ss_hot.
* Once RST falls (PASS), a minimum clear, long for low leakage in sleep,
* holds the gate at VSS, so that no node
* floats in an awake operating point; cleared on READY instead, while the
* legs' switches were still opening, it kicked VBPF 1.6 mV lower at ss_hot.
* Sleep recharges the gate from IBIAS through the 0.5u/1u switch (low Vth
* at IBIAS's level), within the 200 ns of sleep that the resleep bench
* allows between firings at ss_cold.
XboostSample boost_gate EN_B IBIAS VSS sg13_lv_nmos w=0.5u l=1u
XboostHold VSS boost_gate VSS VSS sg13_lv_pmos w=20u l=5u ng=2
XboostClear boost_gate PASS VSS VSS sg13_lv_nmos w=0.3u l=1u

* VBPF filter
* 0.15u/5u PMOS on, 1.06 Mohm at tt, 16 Mohm at ss_cold and 0.5 Mohm at
* ff_cold, into 30u x 30u cap_cmim (1.35 pF) to VDD: corner 110 kHz at tt
* (7 to 260 kHz), so the diode's noise times M4's mirror ratio (5.2 at
* ss_cold to 7.9 at ff_hot) stays out of M4. The filter device's gate area
* couples VBPF to VSS and the cap to VDD must outweigh it: VBPF has to follow
* the supply at 20 MHz, or M4 turns supply ripple into current at G.
XfilterP pdiode VSS VBPF VDD sg13_lv_pmos w=0.15u l=5u
XcapP VBPF VDD cap_cmim w=30u l=30u
XbypassP pdiode RST_B VBPF VDD sg13_lv_pmos w=6u l=0.2u
XbypassPN pdiode RST VBPF VSS sg13_lv_nmos w=6u l=0.2u

* VCAS branch
* a 3u/0.2u PMOS copy of the diode current (7.7 to 8.8 uA) into a 0.5u/2u NMOS
* diode in strong inversion: VCAS 0.62 to 0.76 V keeps M2 at least 70 mV
* above VDSsat (headroom bench)
XcascodeHeader cascode_supply EN_B VDD VDD sg13_lv_pmos w=2u l=0.13u
XcascodeDrop cascode_supply cascode_source VSS rppd w=0.5u l=2.95u
XcascodeSource cascode pdiode cascode_source VDD sg13_lv_pmos w=3u l=0.2u
XcascodeDiode cascode cascode VSS VSS sg13_lv_nmos w=0.5u l=2u
XcascodeClamp cascode EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VCAS wake boost
* twice the branch while WAKE = 1
XcascodeBoostHeader cascode_boost_supply WAKE_B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XcascodeBoostDrop cascode_boost_supply cascode_boost_source VSS rppd w=1u l=2.95u
XcascodeBoostSource cascode pdiode cascode_boost_source VDD sg13_lv_pmos w=6u l=0.2u ng=2
XcascodeBoostDiode cascode cascode cascode_boost_diode VSS sg13_lv_nmos w=1u l=2u ng=2
XcascodeBoostDiodeSwitch cascode_boost_diode WAKE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* VCAS filter
* 0.15u/5u PMOS on (1.04 to 1.10 Mohm) into 14u x 14u cap_cmim (0.3 pF), a
* corner near 500 kHz, bypassed while RST = 1
XfilterC cascode VSS VCAS VDD sg13_lv_pmos w=0.15u l=5u
XcapC VCAS VSS cap_cmim w=14u l=14u
XbypassC cascode RST VCAS VSS sg13_lv_nmos w=2u l=0.2u
XbypassCP cascode RST_B VCAS VDD sg13_lv_pmos w=4u l=0.2u

* VBNF branch
* its own leg and PMOS pair. The leg is the reference's unit and copies it
* within 4.1%; the 8u/1u PMOS pair runs at gm/ID 9 to 11, long enough that the
* copy's larger VSD adds at most 3.4% (ff), with little enough gate area that
* VBNF is within 6 mV of its level when RST falls at ss_cold. Eight 1u/2u
* units take the 10 uA, so the M1 sink carries 3.7 uA at ss_hot, sized for
* the bandwidth there, and 4.1 uA at ff_cold, where the reset loop keeps
* 63 deg of phase margin (loop bench). The leg's enable is the same 4u/0.13u switch as
* Xleg's; in sleep it opens and a minimum PMOS pulls the pair's gates to VDD.
XvbnfLeg vbnf_leg IBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XvbnfLegEnable vbnf_gate EN vbnf_leg VSS sg13_lv_nmos w=4u l=0.13u
XvbnfSource vbnf_gate vbnf_gate VDD VDD sg13_lv_pmos w=8u l=1u
XvbnfGateSleep vbnf_gate EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XvbnfCopy vbnf_diode vbnf_gate VDD VDD sg13_lv_pmos w=8u l=1u
XvbnfDiode vbnf_diode vbnf_diode VSS VSS sg13_lv_nmos w=8u l=2u ng=8
XvbnfClamp vbnf_diode EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VBNF filter
* two NMOS 0.15u/7.5u in series, gates on VDD: 0.3 to 0.86 Mohm over the
* corners into 16u x 16u cap_cmim (0.39 pF) and the sink's gate, a corner of
* 0.4 to 1.4 MHz.
* Two devices keep each inside the model's length range; a longer channel
* would hold its charge past the 60 ns bypass and pull VBNF when RST falls.
XfilterNA vbnf_diode VDD vbnf_filter VSS sg13_lv_nmos w=0.15u l=7.5u
XfilterNB vbnf_filter VDD VBNF VSS sg13_lv_nmos w=0.15u l=7.5u
XcapN VBNF VSS cap_cmim w=16u l=16u
* bypass at 1u: only its NMOS conducts at VBNF's 0.4 V at ss_cold, and at
* 0.5u it left VBNF 2 mV behind the diode when RST fell. The half-size dummy
* on RST_B takes back the switch's channel charge at release.
XbypassN vbnf_diode RST VBNF VSS sg13_lv_nmos w=1u l=0.13u
XbypassNP vbnf_diode RST_B VBNF VDD sg13_lv_pmos w=1u l=0.13u
XbypassDummy VBNF RST_B VBNF VSS sg13_lv_nmos w=0.5u l=0.13u

* VBN compensation
* 26u x 26u cap_cmim (1 pF) sets the wake driver loop's dominant pole: VBN
* overshoots 3 to 11% of its level at wake (bias_wake bench)
XcapVBN VBN VSS cap_cmim w=26u l=26u

* wire loads
* estimated for a block of about 120 um x 80 um: the diode line to its copies
* and filter 10 fF, the wake and driver controls across the block 10 fF each,
* the other internal lines 5 fF
XWPD pdiode VSS cparasitic c=10f
XWBOOST boost_gate VSS cparasitic c=5f
XWCASC cascode VSS cparasitic c=5f
XWVBNFD vbnf_diode VSS cparasitic c=5f
XWVBNFG vbnf_gate VSS cparasitic c=5f
XWWAKE WAKE VSS cparasitic c=10f
XWWAKEB WAKE_B VSS cparasitic c=10f
XWDRIVE DRIVE VSS cparasitic c=10f
XWDRIVEB DRIVE_B VSS cparasitic c=10f
XWPASS PASS VSS cparasitic c=5f
XWPASSB PASS_B VSS cparasitic c=5f
.ends bias
