# wattle_seq synchroniser kept whole

# Keep the resizer off the net between the two synchroniser flops. A hold buffer there would
# take settling time from a first flop that has gone metastable.
set_dont_touch [get_nets {sync[0]}]
