Sign check of the loop benches misfired
=======================================

Once ota_folded had more gain and less bandwidth, the dominant pole of each integrator loop fell below the
1 kHz start of the sweep, and the benches' check that the loop starts within 45 deg of 0 reported a wrong
probe sign on correct loops. A wrong sign adds 180 deg, so the check now fails a start phase above 45 or
below -135 deg.
