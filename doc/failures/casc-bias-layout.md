# casc_bias layout: DRC and LVS on the first builds

The first builds of `layout/casc_bias.tcl` failed in four places.

- The VDD tap strip ended flush with the NWell edge, which broke NW.e six times. The NWell now runs 0.4 um past both ends of the strip.
- The lone end pads of the two dummy rppd units had 0.133 um2 of Metal2, under the 0.144 um2 minimum (M2.d). Their Metal2 is widened toward the body.
- Magic wrote the rppd bodies without EXTBlock (111/0), and LVS then read the resistor as no device. `layout/extblock.py` adds EXTBlock over each rppd body after Magic writes the GDS, in the top cell.
- A generator call made before any `box values 0 0 0 0` drew an empty cell. The script sets the box first.

The planted fault `cut_casc_start` removed KICK's only devices, so the patched layout lost its KICK label and LVS refused the port. The patch now keeps a bare labelled KICK pin, because the parent still wires it.
