# Output latch metastable at the operating point

The offset search at fast_hot with no mismatch gave 0.48 mV, against 5 uV at tt. The operating point leaves the symmetric NAND latch at q = qb = 1.2 V, drawing 0.28 mA, and it only flips during the first evaluation, where the flip couples back through the sense inverters into yes and no. The bench starts q at 0 with .ic, which brings the fast_hot offset back to 5 uV; a top-level transient will start the same way unless it does likewise, so its idle current must be read after the first strobe.
