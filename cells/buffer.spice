* source-follower buffer
.subckt buffer RDN OUT VBN VDD VSS

* follower
* 40u/0.3u at 400 uA gives a gm near 4 mS, which holds the output pole above
* 300 MHz into 2 pF. L = 0.3u has 0.12 V less threshold than 0.13u, which the
* sink's VDS needs at ss 85 C. The bootstrapped gate loads RDN with about 15 fF.
Xfollower VDD RDN OUT VSS sg13_lv_nmos w=40u l=0.3u ng=8

* sink
* 40 times the 1u/2u bias unit, 400 uA at gm/ID 6 and a VDSsat of 0.28 V at
* tt (tables). It is drawn as forty 1 um fingers like the unit, because wider
* fingers have a lower threshold and draw 450 uA.
Xsink OUT VBN VSS VSS sg13_lv_nmos w=40u l=2u ng=40
.ends buffer
