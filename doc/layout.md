# Layout of the transimpedance core

The drawn cell is `tia` (fbnet, core_amp and injector flattened into one cell), 168.4 um x 118.8 um
on SG13G2. `layout/tia.py` places the kit's PCells (`layout/pcells.py` generates them through
KLayout) and wires them with rectangles and via stacks. You build it with `make layout`, which
writes `build/gds/tia.gds` and the no-fill markers in `build/gds/tia_nofill.gds`.

The script takes every device size (w, l and ng of the transistors, the cap_cmim and rppd sizes)
from `cells/fbnet.spice`, `cells/core_amp.spice` and `cells/injector.spice`. It stops with an error
when a device it draws is missing from them or cannot be read, and when a schematic holds a device
that has no place in the layout, so a schematic change is either drawn or refused.

![Layout of tia](tia_layout.png)

The picture is written by `make layout-plot` (`layout/plot.py`).

## Floor plan

The feedback capacitors fill the lower right: 35 equal cap_cmim units of 9.9 um x 9.9 um at a
14.1 um pitch, seven columns by five rows. C1 is the centre unit, and the eleven C2 units and three
inner dummies around it are placed so that the centroid of C2 falls on C1 (the inner dummies sit two
units left of C1 and diagonally above and below on its right). A ring of dummy units closes the array,
so every active unit sees the same neighbours. The C2 top plates (S) are joined by TopMetal1
bridges, and the bottom plates (VSS) by 1 um Metal5 bridges and a 1 um Metal5 ring. Every dummy
has both plates on VSS, the outer ones through two TopVia1 cuts each. C1's bottom plate reaches
the two C2 groups through Metal5 tabs and two TopVia1 cuts on each side.

IN leaves C1 upwards on TopMetal1 in one column gap, and S leaves two gaps to the left. Above the
array, IN drops to a Metal3 spine at the right edge of the transistor area, and S to a second spine
at its left edge. Between the spines are four rows:

- M2 (its gate bar next to the IN spine), the cascode M3, M1, its sink MK and the clamps. The D2
  bar runs on Metal2 above the top ends of M2's gates, clear of the gate area.
- The PMOS well with M4, the sleep switch MS and the enable inverters' PMOS.
- The pseudo-resistor M5 (one two-finger cell, S, MID and IN from left to right).
- The reset row: the switch driver, the midpoint switch MMN, and the reset switch MRN next to the
  IN spine.

The switch driver is a chain of three inverters (RST to RST_I, RST_D and RST_B), drawn as one block
at the left end of the reset row with the NMOS on the row and the PMOS above them in one well.
Each stage's drains share a Metal2 column, which crosses to the next stage's gate. RST comes
straight down from the top edge onto the first gate, so it never runs near IN. RST_D and RST_B
leave the block upwards on two Metal2 tracks that run as a pair over the switches, RST_D to the
gates of MMN and MRN and RST_B on to the compensating capacitors. IN and S reach the switches on
Metal2 tracks below the row, and MID drops straight from the gate bar of M5 to MMN. The row is
placed from the device widths that the schematic gives, and its tracks from the tallest device,
so the switches and the driver can change size without a change of the script.

The two compensating capacitors (XCRI from RST_B to IN, XCRM from RST_B to MID) sit right of the
IN spine at the height of the reset row, with their bottom plates joined on Metal5 and tied to the
RST_B track through one stack. XCRI takes its top plate from the IN spine on TopMetal1. XCRM takes
its top plate from the gate bar of M5 through a Metal1 run that passes under the IN spine and a
stack below the capacitor.

The dummy element and Cinj sit right of the IN exit with their top plates on the IN TopMetal1, and
the injector switches and their inverter lie further right, away from IN.

CF (82 um x 82 um in the schematic) is drawn as two equal cap_cmim units of 57.98 um x 57.98 um,
because one 82 um plate exceeds the largest MIM device the kit allows (5625 um², rule MIM.g). The
units are stacked in one column at the left edge, the side furthest from IN, on one Metal5 sheet
that is tied to the ring of the array. A TopMetal1 bridge joins the top plates (VDDF) across the
seam. RF and RD stand in the channel between CF and the array, with their VDDF heads at the bottom.

M2 is drawn as eight fingers of 5 um, the outer two being dummies with gate, source and drain on
VSS. Substrate taps lie within 20 um of every NMOS, and each PMOS well has its own tap to VDD.

## Ports

Every port ends at the cell's edge in a pin shape on the kit's pin datatype (2) of its metal, with
its label on the text datatype (25). The top edge is at y = 116.29 um, the bottom edge at
y = -2.5 um.

| Port | Layer | Edge | x (um) |
|---|---|---|---|
| RDN | Metal3 | top | -6.75 |
| VDD | Metal3 | top | 11.50 |
| EN | Metal4 | top | 14.41 |
| RST | Metal4 | top | 26.07 |
| VBNF | Metal4 | top | 34.92 |
| VCAS | Metal4 | top | 44.04 |
| VBPF | Metal4 | top | 46.03 |
| IN | Metal3 | top | 54.90 |
| TM | Metal4 | top | 73.50 |
| TEST | Metal4 | top | 76.26 |
| INJ | Metal4 | top | 78.25 |
| VSS | Metal5 | bottom | 47.85 (on the ring) |

## Vias, antennas and fill

Every via level of IN, S, G, RDN, VDD and VSS has two cuts (Via1 to TopVia1), and so do the ties of
the dummy plates and of C1's bottom plate. Where one of these nets lands on a device, the PCell's
contacts or the gate bar give two contacts or more, except on the 0.3 um G clamp (MCG), whose
diffusion holds one contact.

The kit's antenna deck is not part of `signoff`, so you run it with `make antenna`. It writes its
report to `build/antenna/` and fails on any violation, on a crash and on a missing report. The
cell has no violation. TM drives a single 0.5 um gate and is therefore routed on 0.2 um Metal4 to
the edge, which keeps its cumulative ratio below the limit of 200.

`make density` runs the kit's density deck into `build/density/` and reports without gating.
Metal5 is held under its maximum by the 1 um bridges and ring. The lower metals lie far under
their minimums, since chip fill supplies them outside the no-fill areas, and the deck reports
those minimum rules (M1.j to M4.j, TM2.c, AFil.g, GFil.g) on the cell alone. The table comes from
`make density` on the GDS of commit efaa0ba.

| Layer | Density | Kit's window |
|---|---|---|
| Activ | 1.78% | 35% to 55% |
| GatPoly | 0.68% | at least 15% |
| Metal1 | 0.92% | 35% to 60% |
| Metal2 | 0.78% | 35% to 60% |
| Metal3 | 0.71% | 35% to 60% |
| Metal4 | 0.54% | 35% to 60% |
| Metal5 | 59.75% | 35% to 60% |
| TopMetal1 | 50.27% | 25% to 70% |
| TopMetal2 | 0% | 25% to 70% |

The no-fill markers (Activ to TopMetal2, datatype 23 of the kit's layer map) cover the array and
its ring, the core between the S and IN spines up to the top edge, and the IN route to the dummy
element and Cinj. They are written to their own cell, `tia_nofill` in `build/gds/tia_nofill.gds`,
which you place over `tia` at the same origin when the chip is assembled and filled. They are kept
out of `tia.gds` because Magic reads datatype 23 as obstructions. With the markers in the cell,
the extraction lost 87% of the wiring capacitance of IN and S, and the GatPoly markers split every
multi-finger gate bar, so LVS failed. The extracted netlist therefore describes the core without
fill, which is what the markers ensure on the chip.

## Checks and results

The figures come from `signoff run signoff/tia.toml` in the clean-clone CI run (`.ci/run`) at
commit efaa0ba (KLayout DRC, Magic extraction, netgen LVS, the ac bench at five corners and the
planted faults), run on the extracted layout, and from `make antenna` and `tests/test_layout.py`
in the same run. The sign-off of tia takes under half a minute.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 48 devices and 12 ports match (netgen, after merging parallel devices) |
| Antenna deck (`make antenna`) | no violation |
| Layout test (`tests/test_layout.py`) | 6 passed |
| Planted fault `tests/faults/m2_gate_via.patch` | caught by LVS |
| Planted fault `tests/faults/c2_unit_moved.patch` | caught by the layout test (C2 centroid 1.282 um off C1), while DRC and LVS pass |
| Planted fault `tests/faults/rd_long.patch` | caught by the layout test and by LVS |
| Cell area | 20002 um² |
| Wiring capacitance, whole cell | 199.7 fF |

`tests/test_layout.py` runs `make layout` and reads `build/gds/tia.gds` with gdstk. It finds the
nets of the MIM plates from Metal5, TopVia1 and TopMetal1 and checks that the array holds C1 and
as many C2 units as `cells/fbnet.spice`, that the C2 centroid lies on C1 within 0.01 um, that
every active unit has all eight neighbours, and that every unit is drawn the same way (plate, top
plate and Vmim cuts). It also checks the drawn length and width of each rppd body against the
schematic within 0.1%.

Wiring capacitance of the sensitive nets, summed over each net's couplings in the extracted
netlist of that run (`build/signoff/tia/netlists/tia.spice`):

| Net | Extracted name | Wiring capacitance | Largest part |
|---|---|---|---|
| IN | IN | 22.6 fF | 15.7 fF to VSS |
| G | g | 6.5 fF | 2.3 fF to the source of M4 |
| S | xfb_s | 42.8 fF | 35.2 fF to VSS |
| MID | xfb_mid | 15.0 fF | 12.1 fF to VSS |
| RDN | RDN | 10.3 fF | 7.7 fF to VSS |
| VDDF | xfb_vddf | 26.0 fF | 25.6 fF to VSS |

The IN figure is 15.7 fF to VSS, 3.5 fF to S, 1.0 fF to the dummy element's plate, 0.8 fF to
MID, 0.6 fF to D2, 0.6 fF to RST_B, 0.23 fF to the injector's plate and less than 0.1 fF to any
other net. The Metal3 spine that carries IN to the top edge adds about 1 fF. Nearly all of the
0.6 fF to RST_B lies at XCRI, whose own plates Magic also joins by edge coupling, so it adds to the
2.2 fF of the capacitor in the extracted netlist. The reset switches are sized with that wiring
counted (`cells/fbnet.spice`). IN couples 0.04 fF to RST_D and nothing to RST. The S and VDDF
figures are small next to C2 (1.6 pF) and CF (10 pF), which lie in parallel with them. Most of the
MID figure comes with the cell of M5, and the rest with the Metal1 run to XCRM.

The testbenches include `cells/channel.spice`, which places tia at the top level of each deck, so
signoff maps probes such as `v(xtia.xfb.s)` onto the flat extracted netlist (`xtia.xfb_s`). The ac
bench of `signoff/tia.toml` is the channel's own ac bench. Its zt on the extracted core, from the
same run:

| Corner | zt at 20 MHz |
|---|---|
| tt | 185.6 kOhm |
| ss_cold | 190.0 kOhm |
| ss_hot | 157.4 kOhm |
| ff_cold | 171.8 kOhm |
| ff_hot | 202.5 kOhm |

The limit is 120 kOhm.

In the same run, the channel's headroom bench on the extracted core gives 93.6 mV of input
headroom at tt (at least 50 mV), and its release bench an S drift of -0.23 mV after release
(within 3 mV). The README has every corner.
