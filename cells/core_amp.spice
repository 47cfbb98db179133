* core amplifier
.subckt core_amp IN G VBPF VCAS EN VDD VSS

* input device
* 30u/0.3u at 80 uA (2.7 A/m) runs at gm/ID 18 for a gm2 of 1.4 mS. Its VGS
* of 0.36 V at tt and 0.42 V at ss 0 C keeps G low enough for M4's headroom.
* The gate adds 72 fF to IN.
XM2 D2 IN VSS VSS sg13_lv_nmos w=30u l=0.3u ng=6

* cascode
* 0.3u for a low threshold, and only 10u wide to keep its drain capacitance off G
XM3 G VCAS D2 VSS sg13_lv_nmos w=10u l=0.3u ng=2

* load
* 6.7 times the bias unit (3u/0.15u at 12 uA, 4 A/m), at gm/ID 12 with a VSDsat
* of 0.17 V in the tables. Its VSD moves from 0.24 V at ss_cold to 0.78 V at
* ff_hot, and the copy with it from 62 to 99 uA (81 uA at tt). The short 0.15u
* channel holds A0, the DC gain with the cascode, to 19 at ss_cold, 28 at tt
* and 32 at ff_cold, because A0 enters the stability condition of the reset
* loop squared.
XM4 G VBPF SRC4 VDD sg13_lv_pmos w=20u l=0.15u ng=4

* sleep switch
* A short channel has the high threshold that keeps it off in sleep. At
* 30u/0.13u it drops about 5 mV at 80 uA.
XsleepSwitch SRC4 EN_B VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6

* enable inverter
* minimum devices, 2:1 for equal edges, for the sleep switch's gate alone
XenableN EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XenableP EN_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends core_amp
