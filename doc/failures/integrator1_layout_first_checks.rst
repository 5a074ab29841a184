First DRC and LVS of the integrator1 layout
===========================================

Four faults were found by the first checks of the drawn cells, each fixed in the layout script.

- switch_boot_gate came out of LVS with ``top`` split in two. The n-well tap reached ``top`` only through the
  sources of xtop and xkeep, which had no wire to the ``top`` track. xtop's source is now wired to it.
- In ota_folded, met1 did not enclose the mcon far enough at the ends of the input pair's gate straps. The
  straps are 0.1 um longer.
- A via4 stacked over a MIM's via3 left slivers that fail Magic's contact-width rule. The via3 cuts now sit
  on odd microns and the via4 cuts on even ones.
- A via stack of plate_fbn shorted the stub of plate_inp, which LVS found. The stacks may now slide along
  their spine, and the script refuses to write a layout in which two nets' stubs or spines come closer than
  the metal spacing.
