Second review of the plan: cases and what became of them
========================================================

The cases came from a second reading of the plan and the specification (nothing was simulated
by the reviewer). Each case that held for the plan is entered here in the project's own words,
with the run or part that answers it. The first review's findings R1 to R10 are in
``doc/design-review.md``.

1. A short RST_N pulse takes the sign from a frame integrated with the old code
-------------------------------------------------------------------------------

The plan took the sign at the first SCLK edge after reset release, on the assumption that the
frame ending there was integrated with the DAC off. A short RST_N pulse (or a release soon after
the supplies ramp) leaves most of that frame integrated with the old code, so after a drift of
the same polarity the sign comes out wrong, every magnitude bit is rejected and DONE rises with
SAT low and a residual far beyond 40 mV.

Status: fixed in the first circuit. ``rtl/kaudet_sar.sv`` arms on the first SCLK edge after
release and changes nothing else; the sign is taken at the second edge, from a frame that was
integrated whole with the DAC off. DONE rises at the seventh edge, at most about 701 us after
release. The pixel bench (``benches/pixel.sp``) has a third calibration that reproduces the case:
VDET drifts from VREF - 1.5 mV to VREF - 1.0 mV and RST_N is low for 4.9 us, rising just before
CLK rises; its dark step (``dark3_mv``) counts in ``dark_step_mv``.
At tt (pixel bench, schematic) the third calibration ends at code +8 with SAT low and a dark
step of 3.3 mV; the worst of the three calibrations is 6.1 mV (limit 40 mV), and DONE comes
698.5 us after release.

2. The model agreement figure compares magnitudes after trim
------------------------------------------------------------

``dark_step_mv`` is the worse magnitude of two polarities, so a difference of two such
magnitudes can read zero while the model and the transistors stop on opposite sides of a bin.

Status: not built yet (the Python model is part 3). The rule is written into the model's
pending entry: ``error_mv`` is taken from signed residuals, polarity by polarity, as the larger
absolute difference, and the model command fails when the model's code and the transistors'
code differ by more than one.
