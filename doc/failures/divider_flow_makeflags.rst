The divider's flow under the test command's make
================================================

The first clean-clone run of ``.ci/run`` with the divider (commit 27ac534, 2026-12-25) failed its three
flow rows at every corner. The stock flow stopped at once with "No rule to make target 2_1_floorplan.sdc",
although the same ``flow/divider.sh`` had passed under ``signoff sim``. The test command starts both
sign-offs from ``make -k -j2``, and make hands its flags and job server down through the environment, so
the stock flow's own make ran with them and raced its targets. The same failure came back under a
``make -k -j2`` around ``signoff sim``.

``flow/divider.sh`` now starts the flow's make with MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES removed,
and passes under ``make -k -j2`` (violations 0, worst slack 0.158 ns, netlist differences 0).
