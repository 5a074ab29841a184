A shorter settle plan read ff_cold lower
========================================

The settle bench's late holds were moved from 72 to 54 periods after each input step, which cut a third of
its CPU time. Comparison runs at tt, ss_cold and ff_cold with 125 C and 1.62 V moved the worst residual by
less than a tenth of each margin, but in the clean-clone ``.ci/run`` of commit 51646dc (2026-12-24,
schematic) the worst residual at ff_cold fell from 0.0292 % to 0.0251 %. The worst step of the old plan, Cc
in a late hold of the second level, no longer fell on a held phase, so the bench read better without the
circuit having changed. The plan was put back in commit 8fbec9d, and ff_cold reads 0.0292 % again.
