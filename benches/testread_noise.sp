testread, third run: output noise of the read, element removed, test mode
.include header.spice
.include cells.spice
* the channel comes first, so that its mismatch draws equal the first run's
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.inc

* probe at OUT, as in the second run
CPROBE OUT 0 3p
RPROBE OUT 0 1meg

* noise input
* ngspice's .noise needs an input with an AC value; no current flows
IPROBE 0 IN dc 0 ac 1

* awake in test mode, plate at VSS
VEN ENS 0 {vdd}
REN ENS EN 100
VRST RSTS 0 0
RRST RSTS RST 100
VINJ INJS 0 0
RINJ INJS INJ 100
VTM TMS 0 {vdd}
RTM TMS TM 100


.control
op

* up to 4 GHz, past the aliases that sampling at 400 MS/s folds onto 20 MHz
noise v(out) IPROBE dec 20 1e6 4e9
setplot noise1
set wr_singlescale
set wr_vecnames
let output_density = onoise_spectrum
wrdata testread_noise.dat output_density
.endc
.end
