# CI refused pip under the system Python (fixed)

`.ci/run` stopped in `make setup` within a second when its PATH held only /usr/local/bin, /usr/bin and /bin (clean clone of commit 7af8356, 27 December 2026). The earlier CI runs had found a user's Python first on PATH and never met it.

Cause. `make setup` installed pytest, numpy and gdstk with `python3 -m pip`, and on that PATH python3 is the system's Python 3.13, which marks itself externally managed and refuses pip.

Fix. `make setup` now makes a Python environment of the project's own in build/python, and the Makefile puts its bin first on PATH, so the Makefile's scripts and the benches that signoff starts as `python3` all run in it. `.ci/run` installs python3-venv where the machine lacks the venv module.
