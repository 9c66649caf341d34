# adc4 measurement code

`adc4meas.tcl` turns what a testbench measures on adc4 into the usual converter
figures. A bench either sources the file or adds `meas/` to `auto_path` and
runs `package require adc4meas`. Everything is plain Tcl 8.6.

The static figures come from the 15 comparator trip voltages. Because the code
is the ones-count of the comparators, transition k is the k-th smallest trip
voltage, so crossed comparators are sorted back into place. Code k lies between
transitions k and k+1. DNL, INL and offset are in ideal LSB,
Q = (refp - refn)/16 (25 mV for 0.6 V to 1.0 V), and INL of code k is taken at
its lower transition.

## Procedures

| procedure | returns |
| --- | --- |
| `adc4meas::trip_figures refn refp trips` | dict of static figures from 15 trip voltages (threshold 1 first) |
| `adc4meas::read_trips path` | dict `refn refp trips` from a trip file |
| `adc4meas::trip_file_figures path` | `read_trips` followed by `trip_figures` |
| `adc4meas::code_histogram codes` | 16 counts from a list of codes |
| `adc4meas::histogram_figures counts` | dict of code-density figures from 16 counts |
| `adc4meas::read_histogram path` | 16 counts from a histogram file |
| `adc4meas::histogram_file_figures path` | `read_histogram` followed by `histogram_figures` |
| `adc4meas::sine_fit codes cycles` | dict `samples cycles dc amplitude signal_power noise_power sndr_db enob` |
| `adc4meas::sndr codes cycles` | SNDR in dB |
| `adc4meas::simulator_log text` | dict `cosim_reports cosim_lag_max_ps` from an ngspice log; an error line other than the co-simulation time reports raises an error |
| `adc4meas::worst values ?first?` | `{value index}` of the largest magnitude, sign kept, index counted from `first` (default 0) |

Every procedure raises a Tcl error on bad input instead of returning figures.

## Static figures

| key | meaning |
| --- | --- |
| `transitions` | sorted trip voltages (V) |
| `dnl` | DNL of codes 1 to 14, width/Q - 1 |
| `dnl_lsb`, `dnl_signed_lsb`, `dnl_worst_code` | worst DNL, magnitude, signed and its code |
| `missing_codes`, `missing_list` | number and list of codes 0 to 15 that no input in [refn, refp] produces |
| `inl` | independently based INL of codes 1 to 15, distance from the least-squares line through transition k against k |
| `inl_lsb`, `inl_signed_lsb`, `inl_worst_code` | worst of `inl` |
| `inl_endpoint` | distance from the line through the first and last transitions |
| `inl_endpoint_lsb`, `inl_endpoint_signed_lsb`, `inl_endpoint_worst_code` | worst of `inl_endpoint` |
| `offset_lsb` | first transition minus refn + Q |
| `gain_error_pct` | (last - first transition)/(14 Q) - 1, in percent |
| `fit_offset_lsb`, `fit_gain_error_pct` | the same two taken from the least-squares line |
| `lsb_v`, `refn`, `refp` | Q and the references (V) |

A code is missing when its span, clipped to [refn, refp], has zero width. So
code 0 is missing when the first transition is at or below refn, code 15 when
the last is at or above refp, and an inner code when two transitions coincide.

The code-density DNL takes the mean count of codes 1 to 14 as one LSB, because
the end codes collect the overdrive of the ramp. It is therefore referred to
the mean code width, while the trip DNL is referred to the ideal Q.

SNDR comes from a least-squares fit of DC plus a sine at the known frequency,
`cycles` periods in the record. The cycle count must be an integer between 0
and half the record length. SNDR is the fitted sine power over the mean square
residual.

## File formats

Blank lines and whole-line comments starting with `#` are ignored. Numbers are
plain decimals. Each file closes with `end`, and a missing or repeated entry,
an unknown statement, a garbled number or text after `end` is an error.

```
# trip record, thresholds 1 to 15 in any order
refn 0.6
refp 1.0
trip 1 0.62513
...
trip 15 0.97488
end
```

```
# histogram, codes 0 to 15 in any order
count 0 37
...
count 15 52
end
```

## Command line and tests

```
tclsh meas/adc4meas_cli.tcl trips FILE
tclsh meas/adc4meas_cli.tcl histogram FILE
```

The first prints `dnl_lsb`, `dnl_signed_lsb`, `missing_codes`, `inl_lsb`,
`inl_endpoint_lsb`, `offset_lsb` and `gain_error_pct` as `name = value` lines,
the second the three DNL and missing-code lines. A bad file exits with status 1
and prints nothing on stdout, a bad command line with status 2.

`tclsh tests/meas/run.tcl` runs the known-answer tests on the inputs in
`tests/cases/` and ends with the line `N passed, N failed`.
