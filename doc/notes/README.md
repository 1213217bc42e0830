# Design notes

Each note records one design failure met while the modulator was built, with its cause and its fix, or says that the fix is still open. The notes on the drawn first integrator (those whose names begin with layout or integrator1-extracted) take their figures from its GDS, through the DRC, LVS and extraction of signoff/integrator1.toml and the fia_gain deck on the extracted block, made on 25 December 2026. Every figure in the other notes comes from a simulation made on the same day, or on 26 December 2026 where the note says so, with the bench that the note names, through `signoff sim` or with the same deck in ngspice by hand, on the schematic with estimated wire loads unless the note says that the run holds the extracted first integrator. The notes whose names begin with comparator-layout, comparator-narrow, comparator-extracted or comparator-reset take their figures from the drawn comparator and SR latch, through scratch DRC, LVS and extraction runs and the comparator bench on their extraction, made on 26 December 2026. The notes integrator2-extracted-loads, layout-mim-plate-inset and layout-narrow-device-bars take their figures from the drawn second integrator, through scratch DRC, LVS and extraction runs and the fia_gain and stability benches on its extraction, made on 26 December 2026. The notes clock-extracted-wiring, layout-rppd-notches, layout-short-fingers and layout-mim-top-plate take their figures from the drawn clock generator and VCM divider, through scratch DRC, LVS and extraction runs and the clock_generator bench on their extraction, made on 26 December 2026. The notes reset-buffer-case, layout-top-area and power-drawn-wiring take their figures from the drawn top, through the DRC, LVS and extraction of signoff/modulator_layout.toml and whole-modulator runs on the extracted blocks, made on 26 December 2026. The note on the common-mode budget takes its figures from the budget script's hand model. The model's figures come from the model bench, in the runs that each note names. The note model-sine-ff-hot takes its figures from sine runs on the extracted blocks and on the model that an earlier session made outside the project's benches, and the notes ci-system-python and ci-time-slow-cores from CI runs on clean clones and a timed model bench, made on 27 December 2026.

| Note | Status |
|---|---|
| bench-dc-path.md | fixed |
| budget-common-mode-sizes.md | fixed |
| budget-fia2-settling.md | fixed |
| ci-agreement-order.md | fixed |
| ci-system-python.md | fixed |
| ci-time-slow-cores.md | open |
| clock-delay-too-long.md | fixed |
| clock-extracted-wiring.md | fixed for timing, power open |
| comparator-bench-dac-drift.md | open |
| comparator-extracted-decision.md | open |
| comparator-latch-load.md | fixed |
| comparator-layout-loads.md | fixed |
| comparator-memory-ff-hot.md | fixed |
| comparator-narrow-gate.md | fixed |
| comparator-reset-check-edge.md | fixed |
| fia-gain-nmos.md | fixed |
| fia-gain-operating-point.md | fixed |
| fia-gain-opposite-packet.md | open |
| fia-settling-ss-cold.md | open |
| fia-trip-point.md | fixed |
| integrator1-common-mode.md | fixed |
| integrator1-extracted-loads.md | open |
| integrator1-layout-offset.md | fixed |
| integrator2-extracted-loads.md | open |
| layout-bar-short.md | fixed |
| layout-mim-plate-inset.md | fixed |
| layout-mim-top-plate.md | fixed |
| layout-minimum-area.md | fixed |
| layout-narrow-device-bars.md | fixed |
| layout-pcell-temp-race.md | fixed |
| layout-rppd-notches.md | fixed |
| layout-short-fingers.md | fixed |
| layout-tap-vias.md | fixed |
| layout-top-area.md | open |
| meas-card-double-run.md | fixed |
| meas-output-read-as-figure.md | fixed |
| model-bench-time.md | fixed |
| model-characterisation-weak-fia.md | fixed |
| model-comparator-ramp.md | fixed |
| model-fault-choice.md | fixed |
| model-sine-ff-hot.md | open |
| model-sndr-stretch-ff-hot.md | open |
| noise-referral.md | fixed |
| operating-point-at-full-supply.md | fixed |
| phase-edge-newton.md | fixed |
| power-drawn-wiring.md | fixed |
| psp-switch-nan.md | superseded by phase-edge-newton.md |
| reference-before-supply.md | fixed by the power-up sequence |
| reference-timestep.md | fixed by the solver breakpoints of phase-edge-newton.md |
| reset-buffer-case.md | fixed |
| reset-switch-size.md | fixed |
| stability-step-overshoot.md | fixed |
| trapezoidal-comparator.md | fixed |
| vcm-divider-settling.md | fixed |
