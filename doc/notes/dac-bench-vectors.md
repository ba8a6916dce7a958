# dac bench: first runs lost or misread their results

The first deck stored each operating point's result with `let` and computed the figures after the last `op`, and signoff sim at tt stopped with "RHS invalid", because each `op` opens a new plot and the earlier vectors stay behind in theirs. The results now go into a vector made before the first `op`, which stays visible from every plot. The next run read balance_units = 1.007 and round_units = 0, because `vector(4)` holds 0, 1, 2 and 3 rather than zeros, so round was driven to 1, 2 and 1 times the supply. The codes and round levels are now written out with `compose`, and the bench reads 0.001 and 1.000 units at tt.
