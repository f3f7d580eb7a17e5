# Layout of the core leaves

## 1. Design

The gm pairs, tuning pairs and tail mirrors are drawn as common-centroid cells with dummies by short Magic Tcl scripts in layout/, one leaf a script. `make layout` runs each script in Magic and writes build/layout/CELL.gds, so no GDS is committed. Every drawn leaf is checked by its own configuration of kind analog (signoff/CELL.toml): the kit's KLayout DRC deck and Magic's full rules, netgen LVS against the xschem netlist, capacitance-only extraction, and one row on the leaf alone. signoff/enkwad.toml names the layout of each drawn leaf, so the macro's rows simulate its extracted netlist. The transformers stay SPICE models, and the routing between the leaves stays an estimate in netlist/enkwad_core.spice.

The table below gives the drawn leaves, with the area, the extracted wiring capacitance and the row's figure from the signoff runs of signoff/CELL.toml in the clean-clone CI run at commit 01c3448 (extracted layout), and the size of the GDS that `make layout` wrote there.

| Leaf | Size (um) | Area (um2) | Wiring (fF) | Row of its own configuration |
|---|---|---|---|---|
| gm_pair | 7.13 x 18.37 | 131.0 | 40.9 | startup_gm |
| tune_pair | 44.11 x 45.19 | 1993.3 | 90.4 | steered_fundamental |
| tail_mirror | 49.55 x 34.0 | 1684.7 | 102.6 | tail_mismatch |

## 2. gm_pair

The pair is drawn as a cross-coupled quad of two rows inside a p+ substrate ring on vss. Each device is two units of W = 14 um and nf = 2, with 7 um fingers. The upper row holds XM1 then XM2 and the lower row XM2 then XM1, so the two devices share one centroid. In each row the units share their tail source strips, and each unit's drain lies between its two fingers. Each row has three metal2 tracks, n below, tail in the middle and p above, and the n and p tracks lie over the gate bands, so the cross-coupling needs no extra wiring. Three metal3 straps (p, tail and n) join the rows and carry the ports. A one-finger dummy on its own diffusion ends each row, with every terminal tied to vss in local interconnect.

The extracted wiring puts 20.3 fF on each of p and n (4.7 fF between them, 11.1 fF to tail and 4.4 fF to vss), equal to 0.01 fF (`signoff extract`, commit 8bc6c06).

## 3. tune_pair

The pair sits at the bottom centre as a cross quad of two rows of four 6 um fingers, units XM1 XM2 over XM2 XM1, each unit W = 12 um with two fingers. Both rows take their gate bars in the gap between them, where gate_p (metal1) and gate_n (metal2) cross the diagonal. A dummy finger at each row end is tied through local interconnect to a substrate-tap ring around the quad. The drains leave on wide metal3 (sp on the left, sn on the right) to the lower edge, and the tail sources join on metal2 straps above and below the pair and leave on a 1.2 um metal4 trunk at the centre, with arrays of cuts for the 4.2 mA that the tail carries at code 15.

Above the pair, the gate resistors RP and RN (res_high_po_5p73, 1.4 um) sit either side of the axis with a dummy strip outside each, and the MIM capacitors are mirrored outside them. The gate wires run straight up into the resistors' lower heads, since every femtofarad on the gates and the lower plates adds running lag. Above that row the acquisition switch sits at the centre with horizontal fingers, so that the two lower-plate wires never cross, between the folded 21 kohm bias resistors. The five 50 ohm tap resistors form the top row between a tap bus and a vdd bus, with a dummy at each end. The p and n halves are mirror images except inside the quad and the switch.

On the extracted cell the running lag is 6.7 degrees and the acquisition lag 12.3 degrees at tt, against 4.7 and 11.2 degrees on the schematic (scratch copies of benches/blocks/tune_lag.sp on the cell with the 20 ohm tap, doc/tuning_pair.md, Section 4).

## 4. tail_mirror

The tail mirror is three rows inside a substrate-tap ring. The fourteen 2.85 x 6.66 um degeneration resistors lie at the bottom, the fourteen 16/0.5 units above them behind a tap row, and the two enable switches, mirrored about the centre line, at the top behind a second tap row. Units and resistors follow one order, D I Q Q I I Q Q I I Q Q I D, at a 3.35 um pitch set by the resistors, so the I and Q groups share their centroid in the middle of the row and each unit's source drops straight onto its own resistor. The dummy unit and resistor at each end have every terminal on vss. The drains collect on the sumi and sumq buses on metal2 and rise on metal3 to the switches, which bring taili and tailq out on 3 um metal3 at the top edge.

The degeneration resistors were 0.69 um wide and 0.8 um long in the first cut, and their heads set an I to Q tail mismatch of 4.3 % (three sigma) against the 2.3 % that the quadrature budget leaves to the tails. They are now 2.85 um wide and 6.66 um long, the same 0.9 kohm (1.01 % in the CI run above), in every unit of the gate line (tail mirror, DAC, bias master and buffer sinks), so the ratios of the currents are unchanged.

## 5. Planted layout fault

signoff/gm_pair.toml plants tests/faults/gm_pair_dummy.patch in a copy of the project. The patch stacks each dummy's gate contact up to the metal2 track above it, as for the gate bars of XM2, instead of running it to the substrate ring, so the four dummy gates land on p. The lvs check of gm_pair catches it ("port p also has 1 nfet_01v8 gate").

## 6. Pictures

`make layout-plot` draws each layout into doc/plots/CELL_layout.png with KLayout's Python module ($PYTHON_EXE) and the kit's layer colours.

![gm_pair](plots/gm_pair_layout.png)
![tune_pair](plots/tune_pair_layout.png)
![tail_mirror](plots/tail_mirror_layout.png)
