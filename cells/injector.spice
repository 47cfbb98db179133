* test-charge injector
.subckt injector INJ TM TEST IN VDD VSS

* injection capacitor
* 5.15 fF in the kit's model with its perimeter, about 40 nA at 20 MHz from
* 0.1 V. The read equation's nominal, which adds the wiring to IN, is measured
* on the drawn tia by benches/cinj.py into benches/injector.toml.
XCI IN PLATE cap_cmim w=1.8u l=1.8u

* plate switches
* An NMOS alone passes the 0.1 V test level. At 1u/0.13u the plate's time
* constant is near 20 ps.
XplateTest PLATE INJ TEST VSS sg13_lv_nmos w=1u l=0.13u
XplateGround PLATE INJ_B VSS VSS sg13_lv_nmos w=1u l=0.13u

* dummy element
* 90 fF like the transducer, so that the loop sees the same input capacitance
* in test mode. Its bottom plate floats while TM = 0.
XCD IN DPLATE cap_cmim w=7.7u l=7.7u

* dummy switch
* About 1.7 kOhm on at tt (switch tables), a pole near 1 GHz with 90 fF. Keep
* it narrow: its channel charge leaves the floating plate below VSS when TM
* falls, and the plate then leaks back and pushes charge into IN. At 2u the
* plate moved 18 mV and S drifted 4 mV in 5 us at ff 85 C.
XdummySwitch DPLATE TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* plate switch inverter
* minimum devices, 2:1 for equal edges
XinjectN INJ_B INJ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XinjectP INJ_B INJ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends injector
