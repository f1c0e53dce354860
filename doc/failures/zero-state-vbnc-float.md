# zero_state lost its zero state at fast

With XMCN on VBNC, the operating point of `benches/zero_state.sp` at fast_3p6V_105C, with
VBPC held at VDD and VBN at 0, failed through gmin and source stepping. ngspice then solved a
transient operating point that dropped the `.ic` hold. The core started at 5.43 uA on every
output, so the bench passed without testing a zero state. With higher stepping limits the same
start stopped with "Transient op failed, timestep too small". Holding VBN alone or VBPC alone
failed as well, and the operating point without any hold converged.

The bench was at fault. With VBN at 0 the VBNC column and its feed carry no current, and VBNC
has no DC level other than that set by leakage.

Fix: the bench also holds VBNC at VDD, where the sleep parks it, and prints no figure when an
output starts above 0.05 uA. At fast the core now starts at 9e-6 uA and reaches 5.47 uA.
