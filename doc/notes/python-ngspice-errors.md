# ngspice failures that exit with status 0

ngspice 45 in batch mode returns status 0 after a failed measure, after `wrdata` of a vector that does not exist, and after `print` of a missing vector, which it reports only as a warning from checkvalid. A run that relies on the exit status alone will therefore hand a stale or missing figure to the caller. The runner in `cowmix.spice` scans every log line for the error texts below and raises `SpiceError` on the first one it finds, whatever the exit status.

| Text in the log (case-insensitive) | Typical cause |
|---|---|
| `error` at the start of a line | syntax error, unknown subcircuit, failed measure, fatal error |
| `failed!` | a `meas` that found no crossing |
| `no such vector`, `is not available or has zero length` | a misspelt node in `wrdata`, `let` or `print` |
| `timestep too small`, `doAnalyses` | a transient that did not converge |
| `simulation interrupted` | a netlist error found while the deck was parsed |
| `could not find`, `can't find model` | a missing include file or model |

A figure named with the word `error` at the start of the line (for example `error_ps = 1.5`) is not mistaken for an error, because the word must be followed by a non-word character. The resource summary that ngspice prints at the end of a batch run contains `Stack = 0 bytes.`, so `figures()` accepts a line only when nothing but further `name= number` pairs follows the value (as in the `targ=` and `trig=` fields of a measure).

A deck that uses the kit MOS models fails with `Simulation interrupted due to error!` when the folder holds no `.spiceinit`, because the PSP model is loaded from its OSDI file there. Always start ngspice through `cowmix.spice.run()`, which writes that file first.
