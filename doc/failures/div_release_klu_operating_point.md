# Divider release: KLU lost the operating point at ff

## 1 Failure

The clean-clone CI run of commit dbc4eb5 failed the rows divider_release and divider_release_short at ff. In div_release the 24 releases at N = 8, 10 and 12 counted right, and every release at N = 16 stopped with "Transient op failed, timestep too small" and "The operating point could not be simulated successfully", so 8 of 32 releases were errors. div_release_short failed its N = 16 release the same way. The planted fault div_prog_terminal_clear could then catch nothing, because its row failed without the fault too.

## 2 Cause

Commit ddecb37 had put the divider release decks (benches/div_first_count.spice) on the KLU solver, for its speed on the kit flip-flops' extracted nets (one release of div_release_short at tt: 23.6 s against 41.9 s, the same figures). It was run at tt alone before CI. At ff with the modulus word of N = 16 the operating point of the clear state failed on KLU even with the deck's 10 Gohm shunt on every node, where Sparse converges at every corner and modulus. The loop bench's decks, which also lost their first operating point on KLU, retry with the next aid and ended.

## 3 Fix

Commit b98d759 puts the divider release decks back on Sparse, with the reason in the deck. The decks on KLU are now those that run with operating point aids: the loop bench's, the divider latency run and out_buf's standby case. After the fix `signoff sim` (schematic) gave div_release at ff no wrong first count in its 32 releases (F1 latency 64.82 to 64.84 ps) and div_release_short none at tt, ss and ff. The fault's own run was not repeated: its patch and the deck are as they were in the CI run of commit 4d26e6c, where it was caught.
