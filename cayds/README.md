# cayds: the CAYDS measurement code

Product code that turns bench output into figures: the corrected bitstream
mean, settling time, and SNDR/SFDR of Hann-windowed coherent spectra (the
CAYDS specification; the CAYDS architecture, Loop, Settling and Noise).
Python 3.11 and numpy only. Tests: `python3 -m pytest -q` at the top of the
work tree (`requirements.txt` lists what they need; the case that runs
ngspice on `tests/cases/rc_wrdata.cir` fails where ngspice is absent).

## Record format

Every measurement reads one format, `read_record` / `write_record`:

    # corner = ss_hot            (required)
    # bench = int1_step          (any further '# key = value' lines: meta)
    # columns: t p2d x1p x1n     (one line, after the header)
    0 0 0.9 0.9                  (whitespace-separated numbers, one a column)

ngspice `wrdata` output (a scale and a value column for each vector, with or
without the `wr_vecnames` header line; not `wr_singlescale`) is read by
`read_wrdata(path, names, corner)` into columns `t` + names. Anything
missing, empty, garbled, non-finite, ragged or of unequal corners raises
`InputError` naming the file and the fault.

## Functions

| module | function | what |
|---|---|---|
| records | `read_record`, `write_record`, `read_wrdata` | the formats above |
| records | `read_wrdata_runs(path, names, corner)` | one Record a run of a file filled with `set appendwrite` |
| records | `same_corner(*recs)`, `merge(*recs)` | refuse unequal corners, in any order |
| records | `sample_at(t, y, times)`, `edges(t, y, level, rising)` | waveform reading |
| mean | `corrected_mean(d, x1, cint_over_cs, vref)` | u = mean(v) + (Cint1/Cs1)(x1[N] - x1[0])/(N Vref), N + 1 states |
| mean | `raw_mean(d)`, `windows(d, x1, bounds, ...)`, `phase1_states(rec, level)` | windows of one run; D and x1 at each end of phase 1 |
| mean | `ideal_loop(u, n, a1, a2, b2, x1_0, x2_0)` | the architecture's difference equations |
| settle | `settle_time(t, y, t0, final, tol)`, `final_value(t, y, t_end, span)` | last exit from the band |
| spectrum | `hann_spectrum(x)`, `sndr(...)`, `sfdr(...)` | power-normalised one-sided spectrum |
| chop | `releases(t, rsti, half, source)`, `ch_wrong(t, ch, p2d, p1d, rsti, chop, half, source)` | the inner reset's releases; the cycles in which CH's raw vector does not cross exactly once between P2D's fall and P1D's rise, or crosses elsewhere (review D7) |

## Failures met while writing it

- SNDR check on one white-noise record in the plan's band: the 124 noise bins
  scatter ~0.43 dB (1 sigma) a record, so a 0.5 dB check passes or fails by
  seed. Cause: too few bins for one record to estimate a noise level. Fix:
  the tests check one record over a wide band (0.05 dB scatter), the mean of
  16 records in the plan's band, and a deterministic comb of tones that fills
  the plan's band exactly.
- SFDR read from the single largest bin reported a coherent harmonic 1.76 dB
  high. Cause: under Hann a coherent tone keeps 2/3 of its power in its centre
  bin. Fix: a spur is its largest bin with one neighbour on each side
  (`spur_halfwidth=1`), as the signal is; 0 gives the single-bin reading.
- `read_wrdata` first took any line starting with a non-number as the
  `wr_vecnames` header, so a garbled first data row of the right width would
  have been dropped in silence. Fix: a header is a line with no number at all.
