# dist: VBN's path through the PMOS copy

VBN's capacitance to VDD was cut by drawing the PMOS copy's cascode XMP2C on its own, guarding
VBN with VSS lines, and routing VBP to the reference's B halves past the end dummies. Each
attempt below failed once before DRC and LVS passed.

- XMP2C halved to 5u/1u raised its V_SG by 59 mV at typical (schematic), which took 59 mV off the
  V_DS of the copy's M1. 5u/0.6u and then 4u/0.5u keep the same W/L at a smaller drain, and
  leave XMP2C's V_SG 14 to 25 mV under the source cascodes' at the three corners.
- The cascode-to-mirror links of the PMOS side moved left with the shorter cascode row and met
  the A halves' strip links (M3.b). They keep their former place, a pitch further right.
- The first VBP track under the B halves lay 0.205 um from the reference's far-side gate pads
  (M2.b). It now runs 0.82 um below the row, with the VDD band under it 1.35 um below the row.
- The first 4u XMP2C was centred on the 5u cascode row's height, so its gate pad missed the VBPC
  line and LVS found a floating gate. Its bottom edge now lines up with the row's.
- The Via1 of XMP2C's drain pad was first painted 0.19 um square, and Magic wrote no cut for it.
  At 0.2 um it broke V1.c1 at the strip's end and now sits 0.1 um lower.
- The common well, cut away left of XMP2C from just under the VBPC line up, left a 0.26 um
  notch under XMP2C's own well (NW.b). The cut now starts at the height of XMP2C's centre, where
  XMP2C's own well overlaps it.
- With VBN moved to the top of the track zone under the NMOS cascodes, the cascode row was still
  placed from the ISNK0 track and overlapped the VBN and VSS tracks, which shorted VBN, VSS and the
  sinks (LVS). The row is now placed from the top track.
