Prefilter resistors too small for the ripple with mismatch
==========================================================

Once the ripple bench ran at reltol 1e-5, mismatch sample 3 read 69.0 dB at tt, under the stretch goal of
70 dB. Its diagnostic runs put all of it on vcm at the prefilter, and a run with the source's common mode
moving with vcm removed it, so the path is the common-mode current that vcm's 10 mV of ripple drives through
R1 and R3 against the source's fixed 0.9 V, turned into differential output by the mismatch between the
halves' resistors (supply ripple notes). At 2.85 um by 435 um a segment the kit draws each resistor's body
with a sigma of about 0.03 %.

The segments are now 5.7 um wide and twice as long, four times the area at the same resistance, which halves
the mismatch. Sample 3 reads 75.6 dB. The resistor body of the prefilter grows from 30,000 to 119,000 um2.
