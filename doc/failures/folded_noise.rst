Folded-cascode OTAs too noisy for the noise row
===============================================

The first noise estimate of the whole channel (noise bench, tt, 125 C) gave 70.6 uVrms against the
specification's 50. Integrator1's OTA alone gave 44.9 uV, integrator2's 32.9 uV transferring and 20.6 uV
holding. A per-device .noise run showed the NMOS folding sinks dominating both the in-band 1/f and the
wideband thermal noise at the summing node, with the PMOS input pair next. The loops were also much faster
than settling needs (4.6 to 9 MHz), so each phase froze a large band of thermal noise.

ota_folded now has about 0.1 V of res_high_po under each sink (3.64 kohm), a 160/0.5 input pair, a 5 uA
cascode branch and 10 pF across its outputs, which brings the slowest loop to 1.26 MHz (126 ns, under the
180 ns that settling allows). ota_miller has 10 kohm under its output sinks, whose thermal noise went almost
straight to the output above the loop's bandwidth. The estimate is now 37.2 to 39.9 uVrms over the corners.
