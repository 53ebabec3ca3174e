# Replica loop phase margin at code 0

The replica loop of the first conveyor had 30 degrees of phase margin at code 0, where its unity-gain frequency is highest. The non-dominant poles were the replica source YF (an 11-unit replica) and the fold nodes. A 44-unit replica at unit density and 6.6 uA in the cascodes moved them up. After the mirror was resized (see the note on the mirror in triode) the unity-gain frequency doubled and the margin fell again to 52 degrees. The tail current was then lowered from 6 to 3.5 uA, which gives 62 to 71 degrees and 175 to 232 MHz over codes 0 and 31 at every corner (ddcc_loop bench).
