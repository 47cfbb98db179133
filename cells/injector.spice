* test-charge injector
.subckt injector INJ TM TEST IN VDD VSS

* injection capacitor
* 1.8u x 1.8u cap_cmim, about 5.2 fF with perimeter: 38 nA at 20 MHz from 0.1 V
XCI IN PLATE cap_cmim w=1.8u l=1.8u

* plate switches
* NMOS alone passes the 0.1 V test level; 1u/0.13u gives a plate time constant near 20 ps
XMT PLATE INJ TEST VSS sg13_lv_nmos w=1u l=0.13u
XMG PLATE INJ_B VSS VSS sg13_lv_nmos w=1u l=0.13u

* dummy element
* 7.7u x 7.7u cap_cmim, 90 fF like the transducer, so the loop sees the same input
* capacitance in test mode; its bottom plate floats while TM = 0
XCD IN DPLATE cap_cmim w=7.7u l=7.7u

* dummy switch
* 0.5u/0.13u: about 1.7 kOhm on (switch tables, tt), pole near 1 GHz with
* 90 fF. Its channel charge leaves the floating plate below VSS when TM
* falls, and the plate then leaks back and pushes charge into IN; at 2u the
* plate moved 18 mV and S drifted 4 mV in 5 us at ff 85 C.
XMD DPLATE TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* inverter
* minimum 0.13u devices, 2:1 for equal edges; drives the 1u plate switch to VSS
XMIN INJ_B INJ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMIP INJ_B INJ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends injector
