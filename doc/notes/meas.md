# Notes: the measurement program (meas)

## 1. Summary

`meas/kabel_meas` is one C++17 program (g++ -O2, no -march=native) whose
subcommands measure ngspice `wrdata` text files and print `name = number`
lines. Sources:

- `meas/kabel_meas.cpp`: usage text (at the top), option parsing, output.
- `meas/wave.{h,cpp}`: the file reader. It accepts the paired layout
  (`t v1 t v2 ...`) and the `wr_singlescale` layout (`t v1 v2 ...`), each
  with or without the `wr_vecnames` header, and detects which one it has.
  It is strict: every line must hold the same number of numeric fields, every
  value must be finite, time must increase strictly, and in the paired layout
  every scale column must equal the first. Fields are converted in place with
  `std::from_chars`, falling back to `strtod` for a field it refuses.
- `meas/measure.{h,cpp}`: the measures. Each figure's definition is in the
  comment at its function. The spur method is in the file header.
- `meas/tests/unit_tests.cpp`: 36 checks of the building blocks against exact
  answers: reader layouts and errors, cubic interpolation, edge roots,
  hysteresis, line fit and the edge-train check.
- `meas/tests/run_cases.cpp`: the case runner. For each
  `tests/cases/meas/*.case` it writes a synthetic waveform to
  `build/meas_cases/` at test time, in the wrdata format. The time steps are
  non-uniform (±40% random, and every 997th step is dt/50) and values carry 9
  significant digits. It then runs `kabel_meas` and checks each figure
  against its closed form, or a stated value, within a stated tolerance. It
  also checks the exit status. It prints one line per case and
  `run_cases: N passed, M failed`, and exits 1 on any miss. The waveform of a
  passing case is deleted; a failing case's waveform is kept.
- `meas/Makefile`: `make`, `make test`, `make clean`. It is single-threaded.

Command line (also `kabel_meas help`):

```
kabel_meas edges   FILE --sig P,N --from T --to T
kabel_meas freq    FILE --sig P,N --from T --to T [--fref F --n 28]
kabel_meas spur    FILE --sig P,N --from T --to T --fref F [--n 28] [--locked]
kabel_meas dj      FILE --sig P,N --from T --to T --fref F --t0 T [--n 28] [--fold 1]
kabel_meas spacing FILE --sig P0,N0 ... --sig P7,N7 --from T --to T
kabel_meas mode    FILE --sig P0,N0 ... --sig P3,N3 --from T --to T --fmax_ghz F
common: --hyst V (edge hysteresis, default 0.001 V), --layout auto|paired|single
```

- A signal is P - N. P and N are vector numbers: 1 is the first vector given
  to wrdata, which is column 1 of the single-scale layout and the same vector
  in the paired layout. They can also be header names such as `v(out0_p)`,
  matched without regard to case.
- Times are in seconds and fref is in Hz. An option's value follows it, or
  comes after `=`.
- Exit status is 0 on success and 1 when the measure finds nothing or the
  data is bad. Bad data means a flat waveform, too few or irregular crossings,
  a window outside the data, an unparsed line, a missing column or NaN. Exit
  status 2 means bad usage. On 1 or 2, every figure of the subcommand is
  printed as `name = nan` (design review, DR-12).

Figures and methods, in short:

- **edges**: the rising zero crossings of P - N in [from, to]. Each one is the
  root of the cubic through the four samples around the sign change, found by
  bisection. A hysteresis of ±hyst stops numerical noise on a flat signal
  from making edges. Prints `edge_k = t` and `count`.
- **freq**: a least-squares line through the edge times against their index,
  which needs at least 3 edges. Every interval must be within 25% of the
  median, so a missed edge fails the measure. Prints `freq_ghz`,
  `period_ps`, `count`, and with `--fref` also
  `freq_err_ppm = |f - n fref| / (n fref) 1e6`.
- **spur**: the window must be a whole number of reference periods (within
  1e-3). f0 is n fref with `--locked`, or else comes from the edge fit.
  - P - N is resampled uniformly by cubic interpolation at 128 points a
    carrier cycle.
  - A periodic Hann window is applied, then a single-frequency DFT at f0 and
    f0 ± k fref, k = 1..4.
  - Prints `spur_k<k>_lo_dbc`, `spur_k<k>_hi_dbc`, `spur_dbc` (the largest),
    `f0_ghz` and `carrier_v`.
  - Because the window holds whole reference periods, the Hann window leaks
    no tone at f0 + i fref into the bin at f0 + k fref. It also keeps the
    carrier's negative-frequency image out. With a rectangular window that
    image would reach up to about -75 dBc: an estimate by arithmetic for
    30 periods at 14 GHz, not run.
  - A carrier below hyst fails the measure, so a flat waveform under
    `--locked` still gives nan.
- **dj**:
  - Edges are numbered on the reference grid: Te = 1/(n fref), and slot
    i0 = floor((t_first - t0)/Te), followed by consecutive slots.
  - The fitted period must slip less than half an edge against Te over the
    window.
  - Only reference periods with all n edges in the window count. Of those,
    whole groups of `fold` periods are used (at least 2 groups).
  - The error is the edge time minus a line fitted through the used edges. It
    is folded onto fold·n positions and averaged over the groups.
  - Prints `dj_pp_ps` (peak-to-peak of the averaged pattern), `repeats`,
    `periods_used` and `positions`.
- **spacing**: each of the 8 signals gets its own edge fit. The common period
  is their mean, and each signal's period must agree with it within 1e-3. A
  signal's phase is the circular mean of 360 (t - from)/T over its edges.
  - `spacing_k_deg = (phase(k+1) - phase(k)) mod 360`, and `spacing_7_deg`
    is 7 -> 0.
  - `err_deg = max |spacing - 45|`, and `freq_ghz` is also printed.
- **mode**: uses the same phases for 4 cores.
  - `lag_k_deg = phase(k+1) - phase(k)` for k = 0..2, and
    `lag_3_deg = phase(0) - (phase(3) + 180)`, all wrapped into (-180, 180].
  - `wanted_mode = 1` when every |lag - 45| <= 15 and freq_ghz < fmax_ghz,
    else 0. `freq_ghz` is also printed.

## 2. What was run, and the results

- `make -C meas clean && make -C meas test` (the final run, single-threaded):
  exit 0, `unit_tests: 36 passed, 0 failed` and
  `run_cases: 37 passed, 0 failed`, in about 42 s of wall time (most of it
  writing the synthetic files). The figures below come from that run.
  - freq: 14.000028 GHz against 500 MHz × 28 reads 2.00000000 ppm (closed
    form 2). 13.72 GHz against 490.0049 MHz × 28 reads 9.99989995 ppm (closed
    form 9.99990000).
  - edges: 28 edges in 2 ns; the first agrees with (m - φ/360)/f0 within the
    2e-16 s tolerance.
  - spur, PM at k fref for k = 1..4 with β = 0.02, 0.01, 0.002, 0.05 (locked):
    every sideband is within 1e-6 dB of 20 log10(J1(β)/J0(β)). That is
    -39.99957, -46.02049, -60.00000 and -32.03848 dBc; 20 log10(β/2) gives
    -40, -46.02, -60 and -32.04. The fitted-f0 PM case gives -39.99956 dBc.
    AM with m = 0.02 gives -40.00000 dBc on both sides (closed form m/2).
  - dj:
    - The 500 MHz pattern (28 per-edge values, pp 0.44 ps) reads 0.43961 ps
      at fold 1 and 0.44096 ps at fold 4.
    - The 125 MHz pattern +0.5, +0.5, -0.5, -0.5 ps reads 8e-9 ps at fold 1
      (30 repeats). At fold 4 it reads 0.99973 ps (7 repeats, 28 periods).
      Both assertions are in, at ±0.005 ps.
    - With t0 inside the window and a window not starting on a reference
      edge, fold 4 reads 1.00000 ps.
  - spacing: the 8 phases with known errors read within 1e-8 degrees of the
    closed form: err_deg 2.0 in the first case and 2.9 in the second. The
    second is a 320,318-row, 17-column file of 87 MB.
  - mode:
    - +45 degrees at 14 GHz gives `wanted_mode = 1`.
    - -45 degrees at 14 GHz gives 0.
    - +45 degrees at 19.6 GHz with fmax_ghz 17 gives 0.
    - Lags of 59/45/45/31 give 1 and lags of 61/45/45/29 give 0.
  - DR-12: all 16 cases print nan for every figure and exit non-zero. Exit 1
    comes from: a flat waveform under freq, edges, spur --locked, dj and mode;
    a dead phase under spacing; a file that ends before the window; a file
    cut mid-line; a line of text among the numbers; NaN in the data; a
    missing column number; a missing name; too few crossings; dj with one
    group only; a spur window of 29.5 periods. Exit 2 comes from spur without
    --fref.
- Negative checks of the runner, run once by hand:
  - A stand-in program that prints zeros with exit 0 fails `dr12_flat_freq`.
  - One that prints a malformed line fails `freq_sine`.
  - A missing program fails with exit 127.
  - A case with neither `expect` nor `expect_nan` is a case error.
- Reader speed on the 87 MB, 320k × 17 file: `strtod` alone took 2.4 s for the
  5.4 M numbers. `std::from_chars` took 0.47 s and agreed with `strtod` on
  every number sampled (1 in 97). The whole `kabel_meas spacing` run on that
  file takes 1.2 s and 187 MB of memory.
- ngspice-45 ran one tiny probe deck in /tmp: two sine sources, with
  `wrdata` in the default, `wr_vecnames`, `wr_singlescale` and unnamed
  single-scale layouts. The deck was run a second time with one more
  `wrdata` line, to see how expression names (`v(a,b)`, `v(a)-v(b)`) appear
  in the header.
  - The layouts are `t v1 t v2` and `t v1 v2`, with fields written as
    `% .8e ` and the header as whitespace-separated names.
  - `kabel_meas edges` gives the same two edges on all four files. They lie
    5e-19 s from the closed form of v(a) - v(b) = sin ωt - 0.5 cos ωt.

## 3. Failures met (symptom / cause / fix)

1. **`freq_sine` and `spacing_8ph_300k` failed on the first run.**
   - Symptom: `line 2: 3 fields, expected 4 (unparsed line)`.
   - Cause: the case generator wrote one scale column per differential pair
     in the paired layout. ngspice writes one before every vector. The
     reader was right to refuse the file.
   - Fix: a scale column before every vector in the generator.
2. **`spur_pm_k1_fitted` missed f0_ghz.**
   - Symptom: it read 14.0000246 against 14.000028 GHz at a 1e-8 GHz
     tolerance.
   - Cause: this is not a fault of the program. A straight-line fit of edge
     times is biased by periodic edge modulation. Over N edges that span
     whole modulation periods, an edge modulation of amplitude a at fref
     moves the fitted period by at most 6 a / (N² sin(π/n)). For β = 0.02
     (a = 0.227 ps) and N = 840 that is 2.42e-7 (3.38 kHz), and 3.36 kHz was
     measured.
   - Fix: the case file derives this bound and uses it (3.5 kHz) as the f0
     tolerance. The sideband check stays at 0.01 dB and passes by 1e-5 dB.
3. **Slow reading.**
   - Symptom: 2.5 s to read the 87 MB file.
   - Cause: glibc `strtod` costs about 440 ns a number on this machine.
   - Fix: `std::from_chars` (correctly rounded) with a `strtod` fallback. The
     read takes 0.96 s.
4. **The 300k case file was 164 MB.**
   - Symptom: in the paired layout, 8 pairs make 32 columns.
   - Fix: the case uses the single-scale layout (17 columns, 87 MB), the size
     the task states. The paired layout is covered by `freq_sine`, the
     probe-deck files and the unit tests.
5. **Unreadable messages.**
   - Symptom: window errors said `[0.000000, 0.000000] s`.
   - Cause: `std::to_string` on times in ns.
   - Fix: `%g` formatting in the messages.
6. **Tolerances looser than needed.**
   - Symptom: the first passing run sat 1e3 to 1e6 times inside the
     tolerances.
   - Fix: the tolerances were tightened (spur 0.05 → 0.01 dB, angles 0.01 →
     0.001 degrees, dj 0.01/0.02 → 0.005 ps) so that a regression shows.
     Nothing was eased.

## 4. Unresolved, for the lead

- **dj fold in the limits file.** The locked limits row `dj` says "folded
  over one reference period". The plan's second review (case 3) requires a
  four-period fold. `kabel_meas dj` gives both (`--fold 1`, `--fold 4`).
  - Over the same periods (a multiple of 4), every fold-1 position average
    is the mean of four fold-4 position averages. So dj_pp_ps at fold 4 is
    never below the fold-1 value over those periods: fold 4 is the stricter
    reading.
  - The loop bench must choose. The 30-period window gives 28 periods at
    fold 4 and 30 at fold 1.
- **`build/` is not ignored at the repository root.** There is no root
  `.gitignore`. `build/meas_cases/` keeps the `.err` files (stderr of each
  case, a few hundred bytes each), plus the waveforms of failing cases. It
  should be in the root ignore list. `meas/.gitignore` covers `meas/build/`
  and `meas/kabel_meas` only.
- **Duplicate time points** are refused ("time does not increase"). None
  appeared in the probe deck. If a long transistor run ever writes a repeated
  time point, the reader fails loudly rather than guessing.
- **Last edge of the window.** An edge very close to the end of the data is
  counted only once the signal reaches +hyst after it. A window should
  therefore end at least a fraction of a carrier cycle before the data ends.
- **Header names with spaces** are not supported, because names are split on
  whitespace. ngspice vector names such as `v(a,b)` contain no spaces.
- **Frequency fit and periodic edge patterns.** The fit bias of item 3.2
  applies to `freq_err_ppm` on a locked run with a periodic edge pattern. A
  0.3 ps pattern at fref moves it by about 0.3 ppm, which is small against
  the 10 ppm row but not zero.
- **No transistor waveform has been measured.** Only synthetic waveforms and
  the tiny probe deck were measured.
