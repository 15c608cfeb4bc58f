Regulator offset twice the settling band
========================================

The stability bench, run with 30 fixed-seed mismatch samples at tt, gave VVSS less its reference a sigma of 11.4 mV in deep and 10.0 mV in light mode. At three sigma that is about 30 mV, twice the 15 mV band in which the retain benches judge settling.

Cause
-----

The OTA's mirror loads were thick-oxide devices of 2 by 0.5 um. The kit gives thick-oxide NMOS 7 mV um of threshold mismatch, so each load carried 7 mV of sigma, and in weak inversion a load's threshold error reaches the input almost one for one. A second error showed once the random part was smaller. At fs and ff, 70 C, the sink needed only about 0.13 V on its gate, so the output load sat at 4.5 thermal voltages of drain voltage against 0.28 V on the diode side, and the OTA settled about 6 mV low at every sample.

Fix
---

The loads are 4 by 8 um in two fingers each (32 um2), and the input pair 0.6 by 24 um in two fingers, both drawn common-centroid. The sink and its floor replica shrink from 10 to 2.5 um, which lifts the sink gate by about 50 mV at the hot corners without costing transconductance, because the sink runs in weak inversion. On the schematic the fs deep-mode offset came to -2.3 mV mean and 2.2 mV sigma over 30 samples, and on the extracted regulator the hold bench gave -7.1 mV at mean less three sigma at fs, 70 C (``signoff sim signoff/hushbank.toml hold --corner fs``).

The larger loads cost phase margin. On the extracted regulator with the array as load the least margin at the locked corners is 46.8 degrees (sf, deep), and 45.1 degrees at the ss transistors with best-case passives, one of the crossings of doc/crossings.rst. A larger Miller capacitor would buy it back (170 fF gave 7 degrees on the schematic) but stretches the start-up from the clamp level, which already takes up to 150 us at ss, so it was not taken.

The loads were later shrunk to 4 by 4 um, with a larger Miller capacitor, to lift the mirror pole (doc/notes/regulator_margin.rst). The offset rows of the hold bench then gave -9.6 mV in deep mode and -8.6 mV in light mode at three sigma, against 15 mV.
