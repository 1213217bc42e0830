# Design notes

Each note records one design failure met while the modulator was built, with its cause and its fix, or says that the fix is still open. Every figure in these notes comes from a simulation of the schematic with estimated wire loads, made on 25 December 2026 with the bench that the note names, through `signoff sim` or with the same deck in ngspice by hand. None comes from an extracted layout or from the model, which do not exist yet.

| Note | Status |
|---|---|
| bench-dc-path.md | fixed |
| clock-delay-too-long.md | fixed |
| comparator-latch-load.md | fixed |
| comparator-memory-ff-hot.md | open |
| fia-gain-nmos.md | fixed |
| fia-gain-operating-point.md | fixed |
| fia-settling-ss-cold.md | open |
| fia-trip-point.md | fixed |
| integrator1-common-mode.md | open, no fix attempted yet |
| meas-card-double-run.md | fixed |
| noise-referral.md | fixed |
| operating-point-at-full-supply.md | fixed |
| psp-switch-nan.md | open |
| reference-timestep.md | worked round by solver settings at +FS/4 only |
| reset-switch-size.md | fixed |
| stability-step-overshoot.md | fixed |
| trapezoidal-comparator.md | fixed |
