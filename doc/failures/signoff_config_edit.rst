Sign-off entries dropped by an edit
===================================

Taking the four rows of the channel bench clocked by the divider back out of ``signoff/channel.toml`` was
done with a pattern that ran past the end of each entry. It also removed the two circuit faults
(``ncas_bias_triode_length`` and ``miller_wrong_output``) and the switch on-resistance row. The clean-clone
run of commit 27ac534 showed it: the boot bench was "not run, as no row uses it", and the faults check read
1 of 1 items where the run before had 3 of 3.

The entries are back as they were, and a comparison of the configuration's rows, faults, benches and cells
with the previous commit's, entry by entry, now finds only the divider's additions.
