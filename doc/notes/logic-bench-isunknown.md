# Logic bench read every code as unknown

The first run of the logic bench (benches/logic/run.sh logic) reported 1362 failures out of 432574 checks, one for each search, all of them "unknown output at done", while the codes and flags it printed were known. Icarus 13 returns 1 from $isunknown of a concatenation, whatever its bits hold, and it refused the array methods and() and sum() in the reset test as syntax errors. Both benches now take $isunknown of a named vector that is assigned the outputs, and add up their arrays in loops. The same run then reports no failures, and a trim that is left out of reset still shows up as unknown outputs in the reset test.
