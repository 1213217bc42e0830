# CI over 30 minutes on slower cores (open)

CI on clean clones took 47.8 minutes (commit 7af8356) and 50.8 minutes (commit c5e3cfe) on 8 cores on 27 December 2026, against the aim of 30 and against 21.9 minutes for commit c4a41cc the day before. Both runs passed with the same judged figure for every row.

Cause. The work did not change. The whole-modulator run at tt took 227.8 accepted steps a cycle, inside the 228 to 233 of run mdc3 once rounded, and every commit since c4a41cc changed only documents, the open list and the Makefile's Python environment. Each stage took about 2.2 times as long as before, the modulator's rows 2,661 s against 19.2 minutes and the flat extraction's row 1,921 s against 13.1 minutes. The model bench at the three corners side by side took 242 to 250 s on this machine, against 120 to 125 s in run model3 under the same condition, so each core here runs at about half the speed. Eight copies of a single-threaded loop ran within 16 % of one copy alone, and the steal time was about 1 %, so the eight cores are not shared.

Fix. None yet. On cores of the earlier speed CI takes 22 to 24 minutes. Holding 30 minutes on these cores would need about half of the CPU work taken out of CI, which the whole-modulator runs and the agreement benches set, and no attempt has been made.
