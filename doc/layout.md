# Layout of the core leaves

## 1. Design

The gm pairs, tuning pairs and tail mirrors are drawn as common-centroid cells with dummies by short Magic Tcl scripts in layout/, one leaf a script. `make layout` runs each script in Magic and writes build/layout/CELL.gds, so no GDS is committed. Every drawn leaf is checked by its own configuration of kind analog (signoff/CELL.toml): the kit's KLayout DRC deck and Magic's full rules, netgen LVS against the xschem netlist, capacitance-only extraction, and one row on the leaf alone. signoff/enkwad.toml names the layout of each drawn leaf, so the macro's rows simulate its extracted netlist. The transformers stay SPICE models, and the routing between the leaves stays an estimate in netlist/enkwad_core.spice.

The table below gives the drawn leaves, with the area and the extracted wiring capacitance from the signoff runs of signoff/CELL.toml in the clean-clone CI run at commit 9c02425 (extracted layout), and the size of the GDS that `make layout` wrote there.

| Leaf | Size (um) | Area (um2) | Wiring (fF) | Row of its own configuration |
|---|---|---|---|---|
| gm_pair | 7.13 x 18.37 | 131.0 | 40.9 | startup_gm |
| tune_pair | 44.11 x 47.99 | 2116.8 | 93.1 | steered_fundamental |
| tail_mirror | 49.55 x 41.9 | 2076.1 | 102.7 | tail_mismatch |

## 2. gm_pair

The pair is drawn as a cross-coupled quad of two rows inside a p+ substrate ring on vss. Each device is two units of W = 14 um and nf = 2, with 7 um fingers. The upper row holds XM1 then XM2 and the lower row XM2 then XM1, so the two devices share one centroid. In each row the units share their tail source strips, and each unit's drain lies between its two fingers. Each row has three metal2 tracks, n below, tail in the middle and p above, and the n and p tracks lie over the gate bands, so the cross-coupling needs no extra wiring. Three metal3 straps (p, tail and n) join the rows and carry the ports. A one-finger dummy on its own diffusion ends each row, with every terminal tied to vss in local interconnect.

The extracted wiring puts 20.3 fF on each of p and n (4.7 fF between them, 11.1 fF to tail and 4.4 fF to vss), equal to 0.01 fF (`signoff extract`, commit 8bc6c06).

## 3. tune_pair

The pair sits at the bottom centre as a cross quad of two rows of four 6 um fingers, units XM1 XM2 over XM2 XM1, each unit W = 12 um with two fingers. Both rows take their gate bars in the gap between them, where gate_p (metal1) and gate_n (metal2) cross the diagonal. A dummy finger at each row end is tied through local interconnect to a substrate-tap ring around the quad. The drains leave on wide metal3 (sp on the left, sn on the right) to the lower edge, and the tail sources join on metal2 straps above and below the pair and leave on a 1.2 um metal4 trunk at the centre, with arrays of cuts for the 4.3 mA that the tail carries at code 15. Each source column runs into its strap on metal1 as well as on metal2, through four via1 cuts, because the middle column serves two fingers and would otherwise carry 1.1 mA on 0.3 um of metal2.

Above the pair, the gate resistors RP and RN (res_high_po_5p73, 1.4 um) sit either side of the axis with a dummy strip outside each, and the MIM capacitors are mirrored outside them. The gate wires run straight up into the resistors' lower heads, since every femtofarad on the gates and the lower plates adds running lag. Above that row the acquisition switch sits at the centre with horizontal fingers, so that the two lower-plate wires never cross, between the folded 21 kohm bias resistors. The five 50 ohm tap resistors form the top row between a tap bus and a vdd bus, with a dummy at each end. The p and n halves are mirror images except inside the quad and the switch.

On the extracted cell the running lag is 6.7 degrees and the acquisition lag 12.3 degrees at tt, against 4.7 and 11.2 degrees on the schematic (scratch copies of benches/blocks/tune_lag.sp on the cell with the 20 ohm tap, doc/tuning_pair.md, Section 4).

The taps under the switch and under the dummies of the gate, bias and damping resistors are strapped to vss in metal. A metal2 trunk runs up each side edge from a metal1 bar along the lower edge, which joins the vss pin, and each tap is reached on metal1 through a via1. The switch's tap joins the lower dummy straps of the bias resistors on metal1.

## 4. tail_mirror

The tail mirror is three rows inside a substrate-tap ring. The fourteen 2.85 x 14.56 um degeneration resistors lie at the bottom, the fourteen 16/0.5 units above them behind a tap row, and the two enable switches, mirrored about the centre line, at the top behind a second tap row. Units and resistors follow one order, D I Q Q I I Q Q I I Q Q I D, at a 3.35 um pitch set by the resistors, so the I and Q groups share their centroid in the middle of the row and each unit's source drops straight onto its own resistor. The dummy unit and resistor at each end have every terminal on vss. The drains collect on the sumi and sumq buses on metal2 and rise on metal3 to the switches, which bring taili and tailq out on 3 um metal3 at the top edge.

The degeneration resistors were 0.69 um wide and 0.8 um long in the first cut, and their heads set an I to Q tail mismatch of 4.3 % (three sigma) against the 2.3 % that the quadrature budget leaves to the tails. They became 2.85 um wide and 6.66 um long, the same 0.9 kohm (1.01 % in the CI run above), in every unit of the gate line (tail mirror, DAC, bias master and buffer sinks), so the ratios of the currents were unchanged. For the noise of r the resistors were then lengthened to 14.56 um, about 1.8 kohm, in every unit of the gate line (doc/failures.md, entry 35). layout/tail_mirror.tcl takes the length as res_l and moves the unit and switch rows up with it, so the cell grew from 34.0 to 41.9 um in height; `signoff run signoff/tail_mirror.toml` on that cell passed DRC and LVS with tail_mismatch at 0.59 % (area 2076.1 um2).

## 5. Taps

Every tap of a drawn leaf must reach its rail through local interconnect, contacts and metal, since a tap that reaches vss only through the substrate still passes LVS (Magic names the substrate vss). tests/test_tap_straps.py reads build/layout/CELL.gds of every script in layout/ with KLayout's Python module (scripts/tap_straps.py). It takes each island of the tap layer, follows licon, li, mcon, metal and vias (a via on a MIM top plate lands on the plate), and requires every contact on the island to reach the net of the vss label. A tap inside an n-well would have to reach vdd. Neither the substrate, the wells, diffusion nor poly joins two nets in this check. A missing klayout module or GDS fails `make test`.

The table below gives the tap islands found in each leaf at commit 18a9794.

| Leaf | Tap islands | Strapped in metal |
|---|---|---|
| gm_pair | 1 (ring) | 1 |
| tune_pair | 8 | 8 |
| tail_mirror | 1 (ring and both tap rows) | 1 |

The same test applies tests/cases/tune_pair_unstrapped.patch to a copy of layout/tune_pair.tcl, which takes out the vss straps as the cell was first drawn, builds it in Magic and expects seven of the eight islands to be found unstrapped.

## 6. Current densities

The kit's technology LEF (sky130_fd_sc_hd__nom.tlef, and equally the min and max corners) gives the electromigration figures at Tj = 90 C listed below. It gives none for li1 or licon, so those layers enter the calculation but are not judged.

| Layer | DC | RMS |
|---|---|---|
| met1, met2 | 2.8 mA/um | 6.1 mA/um |
| met3, met4 | 6.8 mA/um | 14.9 mA/um |
| mcon | 0.36 mA a cut | |
| via1 | 0.29 mA a cut | |
| via2, via3 | 0.48 mA a cut | |

The port currents come from signoff/density/leaf_currents.toml, whose command bench (benches/leaf_currents.py) runs benches/blocks/leaf_currents.sp: the static start of the short static bench at ff_hot (ff, 1.98 V, 85 C, low passives), code 15, on the extracted leaves, with a 0 V probe on every port of every drawn leaf. DC is the mean and RMS the root mean square over the 46 to 58 ns window, after acquisition, and the worse of the I and Q instances is used. The run took 65 s of CPU.

scripts/current_density.py then solves each net of each leaf as a resistive sheet on a grid set by the edges of its shapes (at most 0.2 um a cell), with the LEF's sheet and cut resistances. The port's current enters at its pin and leaves through the device terminals on the net, in this order of preference: source and drain contacts, resistor heads, MIM plates, gates. A source or drain strip takes a share in proportion to the gates beside it, and a device with every terminal on one net (a dummy) takes none. A net inside a leaf is fed where a device of a port's carrying kind joins it, with that port's current shared among such devices, so sumi and sumq take the tail current of their switch and each degeneration resistor a twelfth of vss. The worst wire figure is the largest current across any straight cut through a wire of one direction of flow, over the width of that cut, and the worst cut figure is the largest current of one contact or via. The currents at 2.7 GHz are scaled from the same resistive solution, so the wires' own capacitive currents are left out.

The table below is the output of `make density` at commit 9c02425, with the tail mirror redrawn for its longer degeneration resistors (extracted leaves, ff_hot, code 15); it reported 0 figures over the LEF's limits. Positions are in the cell's own um, and each percentage is of the LEF figure.

| Leaf | Net | DC (mA) | RMS (mA) | Worst DC wire | Worst RMS wire | Worst DC cut |
|---|---|---|---|---|---|---|
| gm_pair | n | 0.62 | 0.97 | 0.65 mA/um on met1 at (0.7, 1.2), 23 % | 1.02 mA/um on met1 at (0.7, 1.2), 17 % | 0.11 mA on via1 at (0.7, 1.1), 36 % |
| gm_pair | p | 0.62 | 0.97 | 0.65 mA/um on met1 at (0.7, -2.8), 23 % | 1.02 mA/um on met1 at (0.7, -2.8), 17 % | 0.11 mA on via1 at (0.7, -2.6), 36 % |
| gm_pair | tail | 1.22 | 1.23 | 0.30 mA/um on met1 at (0.0, 4.2), 11 % | 0.30 mA/um on met1 at (0.0, 4.2), 5 % | 0.06 mA on via1 at (0.0, 4.1), 22 % |
| tail_mirror | inner, fed from vss (each of 12) | 0.20 | 0.20 | 0.44 mA/um on met1 at (19.0, 23.3), 16 % | 0.44 mA/um on met1 at (19.0, 23.3), 7 % | 0.00 mA on mcon at (18.9, 20.3), 1 % |
| tail_mirror | inner, fed from taili | 1.22 | 1.23 | 1.72 mA/um on met1 at (22.3, 36.0), 62 % | 1.73 mA/um on met1 at (22.3, 36.0), 28 % | 0.31 mA on via2 at (22.1, 25.7), 64 % |
| tail_mirror | inner, fed from tailq | 1.22 | 1.23 | 1.72 mA/um on met1 at (27.3, 36.0), 62 % | 1.73 mA/um on met1 at (27.3, 36.0), 28 % | 0.31 mA on via2 at (27.1, 29.0), 64 % |
| tail_mirror | taili | 1.22 | 1.23 | 1.24 mA/um on met1 at (22.8, 36.4), 44 % | 1.25 mA/um on met1 at (22.8, 36.4), 20 % | 0.10 mA on via1 at (22.8, 36.7), 34 % |
| tail_mirror | tailq | 1.22 | 1.23 | 1.25 mA/um on met1 at (27.8, 36.4), 44 % | 1.25 mA/um on met1 at (27.8, 36.4), 20 % | 0.10 mA on via1 at (27.8, 36.7), 34 % |
| tail_mirror | vss | 2.45 | 2.45 | 0.61 mA/um on met1 at (23.6, 1.0), 22 % | 0.61 mA/um on met1 at (23.6, 1.0), 10 % | 0.00 mA on mcon at (35.6, 3.4), 1 % |
| tail_mirror | ngate | 0.00 | 0.02 | 0.00 mA/um on met2 at (5.7, 31.6), 0 % | 0.05 mA/um on met2 at (5.7, 31.6), 1 % | 0.00 mA on via1 at (6.0, 31.6), 0 % |
| tail_mirror | core_en | 0.00 | 0.03 | 0.00 mA/um on met2 at (24.8, 37.0), 0 % | 0.04 mA/um on met2 at (24.8, 37.0), 1 % | 0.00 mA on via1 at (24.8, 36.6), 0 % |
| tune_pair | sp | 2.20 | 2.83 | 1.58 mA/um on met2 at (0.6, 3.4), 57 % | 2.04 mA/um on met2 at (0.6, 3.4), 33 % | 0.21 mA on via2 at (0.6, 3.5), 44 % |
| tune_pair | tail | 4.36 | 4.43 | 2.37 mA/um on met2 at (0.0, 13.8), 85 % | 2.41 mA/um on met2 at (0.0, 13.8), 39 % | 0.44 mA on via3 at (0.0, -0.7), 91 % |
| tune_pair | sn | 2.18 | 2.82 | 1.57 mA/um on met2 at (-0.6, 2.6), 56 % | 2.03 mA/um on met2 at (-0.6, 2.6), 33 % | 0.21 mA on via2 at (-0.6, 2.6), 43 % |
| tune_pair | drive_n | 0.00 | 0.38 | 0.01 mA/um on met1 at (21.6, 23.7), 0 % | 0.96 mA/um on met1 at (21.6, 23.7), 16 % | 0.00 mA on mcon at (5.5, 22.3), 0 % |
| tune_pair | inner, fed from drive_n | 0.00 | 0.38 | 0.01 mA/um on met1 at (1.0, 7.3), 0 % | 0.85 mA/um on met1 at (1.0, 7.3), 14 % | 0.00 mA on via1 at (-0.8, 6.4), 0 % |
| tune_pair | drive_p | 0.00 | 0.37 | 0.01 mA/um on met1 at (-16.0, 23.7), 0 % | 0.92 mA/um on met1 at (-16.0, 23.7), 15 % | 0.00 mA on mcon at (-5.5, 22.3), 0 % |
| tune_pair | inner, fed from drive_p | 0.00 | 0.37 | 0.01 mA/um on met1 at (-3.9, 17.0), 0 % | 0.82 mA/um on met1 at (-3.9, 16.9), 13 % | 0.00 mA on via1 at (-5.8, 18.0), 1 % |
| tune_pair | tap | 4.36 | 4.36 | 0.98 mA/um on met1 at (-1.0, 33.9), 35 % | 0.98 mA/um on met1 at (-1.0, 33.9), 16 % | 0.01 mA on mcon at (-0.2, 33.7), 3 % |
| tune_pair | vdd | 4.36 | 4.36 | 0.76 mA/um on met1 at (-1.0, 42.2), 27 % | 0.76 mA/um on met1 at (-1.0, 42.2), 12 % | 0.01 mA on mcon at (-0.2, 42.8), 3 % |
| tune_pair | acquire | 0.00 | 0.01 | 0.00 mA/um on met2 at (-3.1, 31.9), 0 % | 0.03 mA/um on met2 at (-3.1, 31.9), 1 % | 0.00 mA on via1 at (-3.4, 28.2), 0 % |

In tail_mirror the nets fed from taili and tailq are sumi and sumq, and those fed from vss are the twelve sources above their degeneration resistors. In tune_pair the nets fed from drive_p and drive_n are gate_p and gate_n.

The tail of tune_pair is the worst net of the three leaves: 85 % of the DC figure on metal2 at the top of the middle source column, and 91 % of the via3 figure in the lower tail strap, with 4.36 mA at code 15. Before the source columns ran into their straps on metal1 as well, the same net reached 3.57 mA/um on metal2, 128 % of the DC figure. The worst RMS figure is 39 % of its limit, on the same metal2. The vss nets of gm_pair and tune_pair carry no device current, and lag_p and lag_n of tune_pair, which carry only the lag capacitors' charge, have no feed that the script can size, so none of the four is tabled.

## 7. Planted layout fault

signoff/gm_pair.toml plants tests/faults/gm_pair_dummy.patch in a copy of the project. The patch stacks each dummy's gate contact up to the metal2 track above it, as for the gate bars of XM2, instead of running it to the substrate ring, so the four dummy gates land on p. The lvs check of gm_pair catches it ("port p also has 1 nfet_01v8 gate").

## 8. Pictures

`make layout-plot` draws each layout into doc/plots/CELL_layout.png with KLayout's Python module ($PYTHON_EXE) and the kit's layer colours.

![gm_pair](plots/gm_pair_layout.png)
![tune_pair](plots/tune_pair_layout.png)
![tail_mirror](plots/tail_mirror_layout.png)
