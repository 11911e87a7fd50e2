# Test misses

Tests of `tests/test_measure.py` that fail and are kept. `tests/conftest.py` reads this file and
marks each listed test `xfail(strict=True)`: it still runs, and the run fails as soon as it
passes, so the entry must then go.

Format, one list item a miss: a dash, the test id in backticks as pytest prints it (with
`tests/` or without), a colon, the reason.

## Listed misses

None at present. All cases pass at the tolerances stated in `tests/test_measure.py` and
`doc/measure.md`.

## History

- An earlier three-point version of the peak and -3 dB interpolation missed the "realistic"
  response (extra poles, a zero, a low corner) on the 10-points-a-decade grid at Q 3.2 by
  0.22 % in H0 against a first-drafted 0.2 % bound. The method was improved (five-point
  interpolation, about 1e-4 there); the case was kept, and the bounds now stated are those the
  current method meets with margin.
