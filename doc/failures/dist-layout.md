# dist layout: DRC on the first builds

- Via2 on the port pads had no Metal2 under it, which failed M2.d and V2.c1. The pad links now end without a via.
- The generator's terminal strips sit 0.20 um from the gate pad, under the 0.21 um rule, so a strip cannot run past the pad. Each finger has its gate contact on one side only, links land on the strips through Via2 from Metal3, and the gate lines sit 0.19 um beyond the channel edge to clear the strip ends.
- `magic::gencell` returned "0" instead of the instance name. Fingers are placed with `getcell` and located by their drain label, which marks the channel centre.
