# Cells not in the library yet

Folders here are not built by `make` (only `cells/` is). Each is a cell whose
sources exist but which fails a sign-off check; it moves to `cells/` when it passes.

- `me_edfrtp_1` (error flop with asynchronous reset): 31 double-height sites
  (14.26 um). Every per-cell check passes except Magic DRC of the abutment array:
  two copies side by side between taps leave diffusion more than 15 um from a tap
  (LU.2 2, LU.3 2 errors), and the same width does not fit between the block's
  taps (OpenROAD DPL-0036). Needs <= 29 sites; two 30-site placements did not route.
