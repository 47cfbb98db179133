# Layout of the transimpedance core

The drawn cell is `tia` (fbnet, core_amp and injector flattened into one cell), 169.4 um x 118.8 um,
on SG13G2. `layout/tia.py` places the kit's PCells (`layout/pcells.py` generates them through
KLayout) and wires them with rectangles and via stacks. You build it with `make layout`, which
writes `build/gds/tia.gds`.

![Layout of tia](tia_layout.png)

The picture is written by `make layout-plot` (`layout/plot.py`).

## Floor plan

The feedback capacitors fill the lower right: 35 equal cap_cmim units of 9.9 um x 9.9 um at a
14.1 um pitch, seven columns by five rows. C1 is the centre unit, and the eleven C2 units and three
inner dummies around it are placed so that the centroid of C2 falls on C1 (the inner dummies sit two
units left of C1 and diagonally above and below on its right). A ring of dummy units closes the array,
so every active unit sees the same neighbours. The C2 top plates (S) are joined by TopMetal1
bridges, the bottom plates (VSS) by Metal5 bridges to a Metal5 ring, and every dummy has both
plates on VSS. C1's bottom plate reaches the two C2 groups through Metal5 tabs and TopVia1.

IN leaves C1 upwards on TopMetal1 in one column gap, with dummy and VSS plates on most of its
length, and S leaves two gaps to the left. Above the array, IN drops to a Metal3 spine at the
right edge of the transistor area, and S to a second spine at its left edge. Between the spines
are, from the bottom: M2 (its gate bar next to the IN spine), the cascode M3, M1, its sink MK and
the clamps; the PMOS well with M4, the sleep switch MS and the inverter PMOS; the pseudo-resistor
M5 (one two-finger cell, S, MID and IN from left to right); and the reset switch. The midpoint
switch (MMN, MMP) is placed in the reset row left of the reset switch, with its PMOS in the reset
PMOS well, so MID reaches it by two Metal1 drops of 4 um from the gate bar of M5. G, the bias
lines, RST and EN are routed from the left and never cross IN. The dummy element and Cinj sit
right of the IN exit with their top plates on the IN TopMetal1, and the injector switches and
their inverter lie further right, away from IN.

CF (82 um x 82 um in the schematic) is drawn as two equal cap_cmim units of 57.98 um x 57.98 um,
because one 82 um plate exceeds the largest MIM device the kit allows (5625 um², rule MIM.g). LVS
adds the areas of parallel units, and their sum differs from the schematic by 0.01%. The units are
stacked in one column at the left edge, the side furthest from IN. Their bottom plates lie on one
Metal5 sheet that is tied to the ring of the array, and a TopMetal1 bridge joins the top plates
(VDDF) across the seam. The seam is set by TopMetal1 spacing, since the PCell draws the top plate
almost to the MIM edge on units this large. RF and RD stand in the channel between CF and the
array, with their VDDF heads at the bottom.

M2 is drawn as eight fingers of 5 um, the outer two being dummies with gate, source and drain on
VSS. The sizes of M5, RF, RD and CF are single constants at the top of `layout/tia.py`, and the
floor plan leaves room for each to grow by 30%. Substrate taps lie within 20 um of every NMOS, and
each PMOS well has its own tap to VDD.

## Ports

Every port is labelled on metal in the top cell.

| Port | Layer | Place |
|---|---|---|
| IN | TopMetal1 | IN exit above the capacitor array |
| RDN | Metal2 | RDN wire from RD to M1 |
| VBNF, VBPF, VCAS | Metal1 | gate bars of MK, M4 and M3 |
| RST | Metal2 | wire to the reset switch |
| EN | Metal2 | wire to the enable inverters |
| INJ, TM, TEST | Metal2, Metal1 | injector switches |
| VDD | Metal1 | well tap rail |
| VSS | Metal1 | substrate tap rail above the array |

## Results

The figures come from `signoff run signoff/tia.toml` (KLayout DRC, Magic extraction, netgen LVS)
in the clean-clone CI run at commit b8d10d3, with M5 at 5 um x 8 um, the dummy switch at 0.5 um,
RF of 0.5 um x 5 um and CF as two units of 57.98 um x 57.98 um. The run takes about 30 s.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 43 devices and 12 ports match |
| Planted fault `tests/faults/m2_gate_via.patch` | caught by LVS |
| Cell area | 20121 um² |
| Wiring capacitance, whole cell | 179.3 fF |

Wiring capacitance of the sensitive nets, as the sum of each net's extracted couplings:

| Net | Extracted name | Wiring capacitance | Largest part |
|---|---|---|---|
| IN | IN | 19.7 fF | 13.4 fF to VSS |
| G | g | 6.0 fF | 2.3 fF to the source of M4 |
| S | xfb_s | 43.7 fF | 36.4 fF to VSS |
| MID | xfb_mid | 11.8 fF | 10.5 fF to VSS |
| RDN | RDN | 7.5 fF | 5.2 fF to VSS |
| VDDF | xfb_vddf | 25.8 fF | 25.4 fF to VSS |

The IN figure is 13.4 fF to VSS, 3.6 fF to S, 1.0 fF to the dummy element's plate, 0.6 fF each
to D2 and MID, 0.23 fF to the injector's plate, and less than 0.3 fF to any other net. About
12 fF of it is on TopMetal1 (the exit, whose edges couple to the Metal5 plates on either side of
its gap, the stack and the top plates' bridges), and about 8 fF on the Metal3 spine with M2's
gate bar, M5 and the reset switch. The extraction also counts TopMetal1 over Metal5 inside each
MIM, so part of the 3.6 fF to S is already in the C1 model. The S and VDDF figures are small next
to C2 (1.6 pF) and CF (10 pF), which lie in parallel with them. Nearly all of the MID figure comes
with the cell of M5.

The 0.23 fF from IN to the injector's plate adds 4.6% to the 5.15 fF of Cinj, so the test-mode
read on the extracted core is about 0.39 dB higher than on the schematic (0.47 dB at tt in the CI
run; the schematic gave 0.10 dB at tt, with the earlier 2u dummy switch). The read equation keeps the drawn Cinj. How much of that coupling is TopMetal1 over Metal5
inside the MIM, which the device model already contains, has not been checked.

The testbenches include `cells/channel.spice`, which places tia at the top level of each deck, so
signoff maps probes such as `v(xtia.xfb.s)` onto the flat extracted netlist (`xtia.xfb_s`). The ac
bench of `signoff/tia.toml` is the channel's own ac bench. Its zt on the extracted core:

| Corner | zt at 20 MHz |
|---|---|
| tt | 183.7 kOhm |
| ss_cold | 187.1 kOhm |
| ss_hot | 153.3 kOhm |
| ff_cold | 171.1 kOhm |
| ff_hot | 200.8 kOhm |

The limit is 120 kOhm.
