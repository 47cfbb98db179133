* core amplifier
.subckt core_amp IN G VBPF VCAS EN VDD VSS

* input device
* 30u/0.3u at 80 uA, 2.7 A/m: gm/ID 18 for gm2 1.4 mS; VGS 0.36 V at tt and
* 0.42 V at ss 0 C keeps G low for M4's headroom; cgg 72 fF
XM2 D2 IN VSS VSS sg13_lv_nmos w=30u l=0.3u ng=6

* cascode
* 10u/0.3u: long enough for a low Vth, narrow to keep drain cap on G small
XM3 G VCAS D2 VSS sg13_lv_nmos w=10u l=0.3u ng=2

* load
* 6.7x the bias unit 3u/0.15u at 12 uA, 4 A/m: gm/ID 12, VSDsat 0.17 V
* (tables). Its VSD, 0.24 V at ss_cold and 0.78 V at ff_hot, moves the copy
* from 62 to 99 uA (81 uA at tt). L 0.15u holds A0, the DC gain with the
* cascode, to 19 at ss_cold, 28 at tt and 32 at ff_cold, since A0 enters the
* reset-mode stability condition squared
XM4 G VBPF SRC4 VDD sg13_lv_pmos w=20u l=0.15u ng=4

* sleep switch
* short channel, high Vth, off in sleep; 30u/0.13u drops about 5 mV at 80 uA
XMS SRC4 EN_B VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6

* enable inverter
* minimum 0.13u devices, 2:1 for equal edges; drives only the sleep switch gate
XMIN EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMIP EN_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends core_amp
