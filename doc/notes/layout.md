# Layout scripts

Each drawn cell comes from its own klayout.db script in `layout/` (`gd_switches.py`, `gd_trim.py`,
`gd_sh.py`, `gd_buf.py` and `gd_bias.py`), which places the kit's SG13_dev PCells and plain shapes
and writes build/gds/CELL.gds. The calls they share (the canvas, the mirrored pen, the loading of
the kit's PCells and the fill exclusion) are in `layout/drawing.py`. `make layout` runs every
script with the kit's KLayout Python, and `make test` runs it before sign-off. `layout/render.py`
draws a cell, or a window of it, into doc/ in the kit's layer colours, and `--bits` shades each
unit and switch slice of gd_trim in the colour of its bit (`make layout-png`). The floorplans, the
extracted figures and the design notes of each cell are in the cell's own notes.

## Pins

Every pin lies on its cell's edge.

| cell | pin | layer | edge |
|---|---|---|---|
| gd_switches | VREFH, CREF | Metal3 | top, CREF on the centre line |
| gd_switches | DP, DN | Metal3 | left and right |
| gd_switches | VREFL | Metal3 | bottom, on the centre line |
| gd_switches | S1, S2, S3 | Metal2 | left, beside their drivers |
| gd_switches | S4, S5 | Metal2 | right, beside their drivers |
| gd_switches | VDD, VSS | Metal3 straps | top and bottom, on both sides |
| gd_trim | DP, DN | TopMetal1 | left and right, below the array |
| gd_trim | VDD, VSS | Metal1, from the tap rings | left |
| gd_trim | T0 to T6 | Metal4 | bottom, at the centre line |
| gd_sh | SHT, SHB, IN | Metal3 | bottom |
| gd_sh | HOLD | Metal2 | right |
| gd_sh | VDD, VSS | Metal1 rails | left and right |
| gd_buf | VDD, IB, INP, INN | Metal3 | top |
| gd_buf | VSS, EN, OUT | Metal3 | bottom, EN between VSS and OUT |
| gd_bias | VDD | Metal3 | top |
| gd_bias | EN, VSS, IBN, IBP | Metal3 | bottom, EN nearest the left edge |

## Fill exclusion

The chip's metal fill would otherwise land in the trim array's bit-line channels, under the MIM
units and beside the switches, and change the extracted loads after sign-off. The kit's filler, run
on a copy of gd_trim inside a seal ring before the markers were drawn, placed 32,600 µm² of Metal4
fill (12,900 µm² of it under the MIMs) and 24,600 µm² of Metal3 fill. Once that floating fill was
reduced, DP − DN moved from 0.00 to 4.2 fF and the step from 7 to 8 by −9.7 fF, about 0.11 LSB at
tt (an estimate, not simulated). Every cell therefore carries the kit's NoMetFiller marker (160/0), which keeps
the fill of every metal layer, Metal1 to TopMetal2, out of its matched and high-impedance parts:
the whole of gd_switches, gd_trim and gd_buf, the MIM and switch strip of gd_sh, and the rows and
resistor of gd_bias.

The kit also has a nofill marker for each layer (LAYER/23), and Activ and GatPoly fill can only be
kept out with those. Magic reads them as obstructions on the plane of their layer. Drawn over the
cells, they first cut the gate contacts under them and failed LVS. Left off the drawn shapes, they
passed LVS but changed the extracted capacitance: with every marker, gd_trim extracted 372 wiring
capacitors against 534 without, and the CREF to DN coupling of gd_switches fell from 1.8 fF to
6 aF; with only the Activ and GatPoly markers, CREF to VDD still fell from 4.70 fF to 2.37 fF. The
extracted netlists with NoMetFiller alone are identical to those without a marker (`signoff
extract`, 23 Dec 2026). The cells therefore carry no LAYER/23 marker, so the chip's Activ and
GatPoly fill is not kept out of them, and the item stands in the pending list.

signoff runs the kit's DRC without its density and antenna rules. Neither the density rules nor
the kit's antenna deck were run on the cells as they are drawn now. On the earlier gd_switches
and gd_trim, the kit's antenna deck was clean at cell level when run outside CI.

## Two layout runs side by side

While `make crossings` and `make convergence` started together on 22 Dec 2026, one of the two
layout runs stopped while the kit's PCell library loaded, with FileNotFoundError on
/tmp/via_stack_code_pre.py. The library writes each preprocessed PCell module under a fixed name
in the temporary folder and deletes it after the import, so the second run deleted the first
one's file. The script gives the library a temporary folder of its own, and three runs started
together wrote their cells without an error.
