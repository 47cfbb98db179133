model passives: the drawn C1, C2, RD and rail filter of tia at the corner
.include header.spice
.include passives.inc


.control
set wr_singlescale

* resistors, small signal at 1 kHz
ac lin 1 1e3 1e3
let rd = real(1 / (-i(vrd)))
let rf = real(1 / (-i(vrf)))

* capacitors at 5 MHz
ac lin 1 5e6 5e6
let c1 = imag(-i(vc1)) / (2 * pi * 5e6)
let c2 = imag(-i(vc2)) / (2 * pi * 5e6)
let cf = imag(-i(vcf)) / (2 * pi * 5e6)
print ac1.rd ac1.rf c1 c2 cf > passives.txt
.endc
.end
