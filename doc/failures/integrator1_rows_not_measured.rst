integrator1's rows were not measured on the extracted block
===========================================================

The first sign-off configuration of integrator1 listed the undrawn leaf cells (bias_tree, clock_phases,
ota_miller, ota_folded, switch_boot) beside integrator1. signoff then judged every row only on the
schematic and reported the extracted rows as not measured, because those cells had no layout. Only
integrator1 is now a cell, with ota_folded and switch_boot added to its LVS schematic and the leaf cells
brought into the decks as schematics (spice.include). The rows are then judged on the extracted block.
