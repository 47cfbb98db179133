* source-follower buffer
.subckt buffer RDN OUT VBN VDD VSS

* follower
* 40u/0.3u at 400 uA: gm near 4 mS against 2 pF keeps the output pole above
* 300 MHz; L 0.3u has 0.12 V less Vth than 0.13u, which the sink's VDS needs
* at ss 85 C, for a bootstrapped gate load of about 15 fF on RDN
XMF VDD RDN OUT VSS sg13_lv_nmos w=40u l=0.3u ng=8

* sink
* 40x the 1u/2u bias unit: 400 uA at gm/ID 6, VDSsat 0.28 V (tables, tt);
* drawn as forty 1 um fingers like the unit, because wider fingers have a
* lower threshold and draw 450 uA
XMK OUT VBN VSS VSS sg13_lv_nmos w=40u l=2u ng=40
.ends buffer
