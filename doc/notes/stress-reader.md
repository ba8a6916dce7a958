# Stress reader: a label lookup that emptied itself, and a test field that tied

The first run of the stress bench on the drawn ring (python3 benches/stress.py build/gds/input_ring.gds) stopped with "the base of QDUM13 reaches no labelled net", although the dummy's base is on avss. The reader kept the names of each net in a set and returned a terminal's name with pop(), so the first terminal on avss took the name out and every later one found the net unnamed. It now reads the name without removing it, and the bench reads all eight units and 17 dummies as the ring plan draws them. In an earlier probe script every terminal of the ring read avss, because the kit's terminal texts were moved with their displacement vector, which a transformation only turns, so every probe landed on the centre dummy. The reader takes the texts as points.

The test that the worst mis-turned unit does not depend on the order of the instances first used a field that was strong only around NE. That field left the ring itself off balance, so turning N or S added to the imbalance and they came out worst. A linear gradient cancels on the ring, but with a large uniform part it left NE only 0.05 % ahead of N and E, because a unit turned from 0 degrees lowers its side's sum, and the logarithm makes a fall about a third of a percent larger than an equal rise. The test now uses a gradient with a small uniform part, where NE leads by 2 % in both orders.

The same effect decides the bench's misturned_uv on the package field. A unit on an axis turned from 0 degrees gives 114.62 uV, and a corner unit turned from 90 degrees gives 114.52 uV with the ring at 45 degrees, although the corner unit then comes 4 um nearer the die centre.
