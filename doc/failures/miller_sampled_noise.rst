Miller OTA noise sampled by Cin
===============================

The prefilter's output noise from 1 to 10 MHz, which Cin samples and folds into the band, came from the
output sinks of ota_miller and the nulling resistor, not from the loop's bandwidth. Longer sinks and a
Miller capacitor of 15 pF only moved the prefilter's share from 27.1 to 24.4 uV. Degenerating the output
sinks with 10 kohm brought it to 22.5 uV, and the 20 kohm in front of Cin to 19.1 uV (noise bench, tt).
