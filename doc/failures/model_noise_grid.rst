The model's flicker noise on an even frequency grid
===================================================

The first model bench run with the OTAs' own noise in the difference equations (``signoff sim
signoff/channel.toml model --corner tt``, 2026-12-25, schematic blocks) read 41.1 uVrms in the band, against
33.2 uVrms from the noise bench's estimate built from the same block runs. Run one source at a time, the
model followed biquad.transfers from its own densities, so the fault lay in the densities themselves.

They were folded onto an even grid from 0 to 128 kHz in 62.5 Hz steps, and the noise sequences read them
linearly between points. The folded density at 0 Hz takes the spectrum's value at 1 Hz, so the line from
there to 62.5 Hz ran far above the 1/f curve in the lowest bins of the band. Each OTA came out with 2.5 to
2.7 times its in-band noise power. The prefilter, which had used the same grid from the start, came out with
1.25 times its own.

The grid is now 0 Hz and then 2048 points spaced evenly on a log scale from 1 Hz, which reads the in-band
noise of every one of these spectra to 0.001 %. The same run at tt now gives 32.9 uVrms from the model
against the estimate's 33.2. With the OTAs left out, the prefilter's correction alone moves the model's SNR
at tt from 81.87 to 82.33 dB.
