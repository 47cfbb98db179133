# Layout of the transimpedance core

The drawn cell is `tia` (fbnet, core_amp and injector flattened into one cell), 151.4 um x 116.2 um,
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
M5 (one two-finger cell, S, MID and IN from left to right); and the reset switch. G, the bias
lines, RST and EN are routed from the left and never cross IN. The dummy element and Cinj sit
right of the IN exit with their top plates on the IN TopMetal1, and the injector switches and
their inverter lie further right, away from IN. CF, RF and RD are left of the array, RF and RD
standing next to CF with their VDDF heads at the bottom.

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
on the fbnet with the NMOS pseudo-resistor, the filtered VDDF rail and the 3u/2u sink.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 40 devices and 12 ports match |
| Wiring capacitance, whole cell | 173.8 fF |
| Wiring capacitance on IN | 20.6 fF |

The IN figure is the sum of the extracted couplings of IN: 14.1 fF to VSS, 3.6 fF to S,
1.0 fF to the dummy element's plate, 0.6 fF each to D2 and MID, and less than 0.3 fF to any other
net. About 12 fF of it is on TopMetal1 (the exit, whose edges couple to the Metal5 plates on
either side of its gap, the stack and the top plates' bridges), and about 8 fF on the Metal3 spine
with M2's gate bar, M5 and the reset switch. The extraction
also counts TopMetal1 over Metal5 inside each MIM, so part of the 3.6 fF to S is already in the
C1 model.

The zt row fails at every corner, on the extracted netlist (0.13 kOhm at tt) and on the schematic
alike (0.14 kOhm at tt). In the operating point IN and S agree within 20 uV, but G sits at VDD and
RDN near 0.2 V, so the fault lies in the bias of this fbnet revision and not in the layout.
