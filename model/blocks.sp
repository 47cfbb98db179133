model blocks: schematic core with the extracted wiring, driven at IN and at G
.include header.spice
.include cells.spice
.include $ROOT/cells/fbnet.spice
.include $ROOT/cells/core_amp.spice
.include $ROOT/cells/injector.spice
.include $ROOT/benches/fixture.inc
.include wiring.inc

* channel from its own netlist
* joins.inc is cells/channel.spice with tia opened into its schematic blocks,
* so that their devices can be probed: VPROBE drives M1's gate from the core
* amplifier's output GA, and the buffer hangs from RDN through VSENSE, which
* reads its input current. The extraction's wiring of IN, G and RDN comes
* from wiring.inc.
.include joins.inc

* transducer element
CEL IN 0 90f
IEL 0 IN dc 0 ac 0

* awake, loop closed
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

* device parameters at the awake operating point
op
let follower_gm = @n.xfb.xm1.nsg13_lv_nmos[gm]
let follower_gmb = @n.xfb.xm1.nsg13_lv_nmos[gmb]
let follower_gds = @n.xfb.xm1.nsg13_lv_nmos[gds]
let follower_vds = v(rdn) - v(xfb.s)
let follower_vdsat = @n.xfb.xm1.nsg13_lv_nmos[vdss]
let sink_gm = @n.xfb.xmk.nsg13_lv_nmos[gm]
let sink_sid = @n.xfb.xmk.nsg13_lv_nmos[sid]
let sink_sfl = @n.xfb.xmk.nsg13_lv_nmos[sfl]
let input_gm = @n.xamp.xm2.nsg13_lv_nmos[gm]
let input_sid = @n.xamp.xm2.nsg13_lv_nmos[sid]
let input_sfl = @n.xamp.xm2.nsg13_lv_nmos[sfl]
let load_gm = @n.xamp.xm4.nsg13_lv_pmos[gm]
let load_sid = @n.xamp.xm4.nsg13_lv_pmos[sid]
let load_sfl = @n.xamp.xm4.nsg13_lv_pmos[sfl]
print follower_gm follower_gmb follower_gds follower_vds follower_vdsat > blocks_op.txt
print sink_gm sink_sid sink_sfl input_gm input_sid input_sfl load_gm load_sid load_sfl >> blocks_op.txt

* noise of the bias lines at the M1 sink and at M4
noise v(vbnf) IEL dec 20 1e6 2e8
setplot noise1
let vbnf_density = onoise_spectrum
wrdata blocks_vbnf.dat vbnf_density
noise v(vbpf) IEL dec 20 1e6 2e8
setplot noise3
let vbpf_density = onoise_spectrum
wrdata blocks_vbpf.dat vbpf_density

* driven by the element current, loop closed
alter IEL acmag=1
ac dec 20 1e5 1e9
let amp = -v(g) / v(in)
let buffer = v(out) / v(rdn)
let buffer_input = i(vsense) / v(rdn)
let amp_re = real(amp)
let amp_im = imag(amp)
let buffer_re = real(buffer)
let buffer_im = imag(buffer)
let input_re = real(buffer_input)
let input_im = imag(buffer_input)
let zre = real(v(out))
let zim = imag(v(out))
wrdata blocks_closed.dat amp_re amp_im buffer_re buffer_im input_re input_im zre zim

* driven at G, no input current
alter IEL acmag=0
alter VPROBE acmag=1
ac dec 20 1e5 1e9
let divider = v(in) / v(xfb.s)
let follower = v(xfb.s) / v(g)
let divider_re = real(divider)
let divider_im = imag(divider)
let follower_re = real(follower)
let follower_im = imag(follower)
wrdata blocks_open.dat divider_re divider_im follower_re follower_im
.endc
.end
