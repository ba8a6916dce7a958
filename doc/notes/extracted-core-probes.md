# Benches lost the replica's collector on the extracted core

With ota_core extracted, the startup, overdrive and cal benches stopped with "no such vector vce_fold_replica" at tt. They read the Vce of the Vbe replica in folded_cascode from its collector net, xdut.xbody.xcore.xfold.vcgy, which the flat extraction of ota_core names xfold_vcgy; written as v(...) or as a device probe the name was not mapped either. The replica is diode-connected, so its Vce is its own Vbe and its base-collector junction sits at 0 V whatever the supply does, and the benches now watch only the units whose collector and base differ (the ring's eight units, the reference's Q1 and Q2). The test of bench coverage skips diode-connected units for the same reason.
