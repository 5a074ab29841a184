Ideal copy of the prefilter's output stalled the time step
==========================================================

The first run of the ``buffered_prefilter`` variant of ``make thd-variants`` fed integrator1 straight from
voltage-controlled sources that copy the prefilter's output. It stopped at 25 us, where the clock starts
("Timestep too small"), because each bootstrap's first turn-on then met a source of zero impedance. The
copies now drive integrator1 through 100 ohm a side, and a 40 us trial run passed the clock's start.
