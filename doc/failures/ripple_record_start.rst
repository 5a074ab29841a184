A mismatch sample read 47 dB of ripple rejection from a shorter lead-in
=======================================================================

To save CI time the ripple bench's record was moved from 0.4 ms to 0.3 ms after the start. Samples 1 and 3
moved by 0.4 dB or less, but in the next clean-clone ``.ci/run`` (commit 51646dc, 2026-12-24, schematic)
sample 6 read 47.2 dB against the 55 dB of its row. Its start-up transient was still 490 uV at 0.26 ms and
209 uV at 0.4 ms, and a decaying transient at the start of a 1 ms record leaks into the 1 kHz bin, where
the ripple of a mismatch sample is only a few microvolts.

The record starts at 0.4 ms again (commit a42e8b6). Runs of five samples to 1.91 ms, read from later starts,
show that the record from 0.4 ms reads each within 1.6 dB of its settled value, and the worst sample 0.4 dB
high (simulation time notes).
