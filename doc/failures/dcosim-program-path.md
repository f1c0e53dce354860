# d_cosim hung on its program path

The first logic bench named the compiled sequencer by its absolute path in the d_cosim model
line. ngspice lower-cases that line, so a run folder such as `typ_3p3V_27C` became a path that did
not exist. Icarus could not open it, and the d_cosim thread then waited for ever instead of
ending the run with an error.

Fix: every bench compiles the sequencer into its run folder and names it there by a lower-case
file name, and refuses any other name before ngspice starts.
