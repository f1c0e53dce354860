# Cascode replicas conducted while parked

casc_bias parks VBNC at VDD and VBPC at VSS asleep. Each replica diode then sees its full gate drive and conducts through its margin resistor, about 60 uA from VDD to VSS. This was found by reading the first netlist, before it was simulated.

Fix: each replica branch has a switch in series (an NMOS on EN_H at the foot of the NMOS branch, a PMOS on ENB_H at the head of the PMOS branch), so no current flows while the gates are parked.
