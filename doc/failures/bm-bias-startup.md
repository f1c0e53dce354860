# Beta-multiplier start-up and kick

- A single 0.15/10 um PMOS start-up pull-up conducted 1.4 to 1.8 uA at full gate drive, almost the core current. Six in series give about 0.3 uA.
- A weak NMOS follower driven by KICK held the start-up node at 1.3 to 1.6 V for the whole kick, so the injector stayed half on and the current stepped when KICK fell.
- Pulling VBA down with KICK made the loop fast during the kick, but I_R dipped 4.5 to 9 % when KICK fell and took 0.15 to 0.2 us to recover, so the wake time grew with the kick length.
- With the pull-up gates on ENB_H, the falling ENB_H coupled the start-up node down at wake.

Fix: the start-up node is preset to VDD asleep and the injector sits behind an EN_H switch, so the start-up fires at every wake without KICK. The pull-up gates go to VSS, which costs nothing asleep because the node is preset. KICK is not used inside bm_bias.
