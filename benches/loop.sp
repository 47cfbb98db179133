loop: loop gain at the follower gate, three modes
.include ../cells/fbnet.spice
.include ../cells/core_amp.spice
.include ../cells/injector.spice
.include fixture.inc

* channel opened at G
* The loop can't be opened inside the extracted tia, so this bench joins the
* schematic blocks with the wiring that the extraction of tia gives IN, G and
* RDN (RDN adds the 4 fF to the buffer). IN's 16 fF to ground and 3.6 fF to S
* are lumped as 20 fF to ground, because S is inside fbnet; S's 44 fF is 3% of
* C2 and left out.
* The probe sits between the core amplifier's output and M1's gate.
XFB IN G RDN VBNF RST EN VDD 0 fbnet
XAMP IN GA VBPF VCAS EN VDD 0 core_amp
XINJ INJ TM TEST IN VDD 0 injector
XBIAS IBIAS EN RST VBN VBNF VBPF VCAS VDD 0 bias
XBUF RDN OUT VBN VDD 0 buffer
XWIN IN 0 cparasitic c=20f
XWG G 0 cparasitic c=6f
XWRD RDN 0 cparasitic c=12f
XWBN VBN 0 cparasitic c=8f
XWBNF VBNF 0 cparasitic c=8f
XWBPF VBPF 0 cparasitic c=8f
XWCAS VCAS 0 cparasitic c=8f
XWOUT OUT 0 cparasitic c=10f

* probe
VPROBE GA G dc 0 ac 0
IPROBE 0 G dc 0 ac 0

* transducer element
CEL IN 0 90f

* awake
VEN ENS 0 {vdd}
REN ENS EN 100
VRST RSTS 0 0
RRST RSTS RST 100
VINJ INJS 0 0
RINJ INJS INJ 100
VTM TMS 0 0
RTM TMS TM 100


.control
set wr_singlescale
set wr_vecnames
let vhigh = @VDD[dc]

* element attached
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 40 1e5 2e9
let tvre = real(-v(ga)/v(g))
let tvim = imag(-v(ga)/v(g))
wrdata loop_attached_voltage.dat tvre tvim
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 1e5 2e9
let tire = real(-i(vprobe)/(i(vprobe)+1))
let tiim = imag(-i(vprobe)/(i(vprobe)+1))
wrdata loop_attached_current.dat tire tiim

* element removed
alter CEL 1e-18
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 40 1e5 2e9
let tvre = real(-v(ga)/v(g))
let tvim = imag(-v(ga)/v(g))
wrdata loop_absent_voltage.dat tvre tvim
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 1e5 2e9
let tire = real(-i(vprobe)/(i(vprobe)+1))
let tiim = imag(-i(vprobe)/(i(vprobe)+1))
wrdata loop_absent_current.dat tire tiim

* reset closed
alter @VRST[dc] = vhigh
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 40 1e5 2e9
let tvre = real(-v(ga)/v(g))
let tvim = imag(-v(ga)/v(g))
wrdata loop_reset_voltage.dat tvre tvim
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 1e5 2e9
let tire = real(-i(vprobe)/(i(vprobe)+1))
let tiim = imag(-i(vprobe)/(i(vprobe)+1))
wrdata loop_reset_current.dat tire tiim
.endc
.end
