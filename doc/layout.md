# Layout of the core leaves

## 1. Design

The gm pairs, tuning pairs and tail mirrors are drawn as common-centroid cells with dummies by short Magic Tcl scripts in layout/, one leaf a script. `make layout` runs each script in Magic and writes build/layout/CELL.gds, so no GDS is committed. Every drawn leaf is checked by its own configuration of kind analog (signoff/CELL.toml): the kit's KLayout DRC deck and Magic's full rules, netgen LVS against the xschem netlist, capacitance-only extraction, and one row on the leaf alone. signoff/enkwad.toml names the layout of each drawn leaf, so the macro's rows simulate its extracted netlist. The transformers stay SPICE models, and the routing between the leaves stays an estimate in netlist/enkwad_core.spice.

The table below gives the drawn leaves.

| Leaf | Size (um) | Area (um2) | Wiring (fF) | Row of its own configuration |
|---|---|---|---|---|
| gm_pair | 7.13 x 18.37 | 131.0 | 40.9 | startup_gm |
| tail_mirror | 49.55 x 34.0 | 1684.7 | 102.6 | tail_mismatch |

## 2. gm_pair

The pair is drawn as a cross-coupled quad of two rows inside a p+ substrate ring on vss. Each device is two units of W = 14 um and nf = 2, with 7 um fingers. The upper row holds XM1 then XM2 and the lower row XM2 then XM1, so the two devices share one centroid. In each row the units share their tail source strips, and each unit's drain lies between its two fingers. Each row has three metal2 tracks, n below, tail in the middle and p above, and the n and p tracks lie over the gate bands, so the cross-coupling needs no extra wiring. Three metal3 straps (p, tail and n) join the rows and carry the ports. A one-finger dummy on its own diffusion ends each row, with every terminal tied to vss in local interconnect.

The extracted wiring puts 20.3 fF on each of p and n (4.7 fF between them, 11.1 fF to tail and 4.4 fF to vss), equal to 0.01 fF.

## 3. tail_mirror

The tail mirror is three rows inside a substrate-tap ring. The fourteen 2.85 x 6.66 um degeneration resistors lie at the bottom, the fourteen 16/0.5 units above them behind a tap row, and the two enable switches, mirrored about the centre line, at the top behind a second tap row. Units and resistors follow one order, D I Q Q I I Q Q I I Q Q I D, at a 3.35 um pitch set by the resistors, so the I and Q groups share their centroid in the middle of the row and each unit's source drops straight onto its own resistor. The dummy unit and resistor at each end have every terminal on vss. The drains collect on the sumi and sumq buses on metal2 and rise on metal3 to the switches, which bring taili and tailq out on 3 um metal3 at the top edge.

The degeneration resistors were 0.69 um wide and 0.8 um long in the first cut, and their heads set an I to Q tail mismatch of 4.3 % (three sigma) against the 2.3 % that the quadrature budget leaves to the tails. They are now 2.85 um wide and 6.66 um long, the same 0.9 kohm, in every unit of the gate line (tail mirror, DAC, bias master and buffer sinks), so the ratios of the currents are unchanged.
